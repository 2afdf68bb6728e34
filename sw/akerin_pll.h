// Akerin bring-up routines
#pragma once

#include <cstdint>

#include "akerin_bus.h"
#include "akerin_regs.h"

namespace akerin {

struct Status {
  bool locked = false;
  bool lol = false;
  bool lor = false;
  bool cal_fail = false;
  bool cal_done = false;
  bool sel_vco = false;
  unsigned band = 0;
  unsigned state = 0;
};

Status decode_status(uint16_t raw);

enum class Outcome { locked, cal_fail, lost_reference, timeout, refused };

const char* outcome_name(Outcome outcome);

// Pump code of each band, 0..7.
struct PumpCodes {
  uint8_t code[BANDS] = {3, 3, 3, 3, 3, 3, 3, 3};
};

// Polling budgets, in reference cycles.
struct Timing {
  unsigned poll_interval = 8;
  unsigned lock_timeout = 2600;     // search, settle and lock from a cold filter: about 1300 cycles
  unsigned lor_timeout = 4000;      // reference back and re-locked after a loss of reference
};

class Pll {
 public:
  explicit Pll(Bus& bus, Timing timing = Timing()) : bus_(bus), timing_(timing) {}

  bool check_id();
  Status status();
  uint16_t take_events();

  // Wait for lock; stops early on cal_fail or a raised lor.
  Outcome wait_lock(unsigned max_cycles);
  Outcome wait_lock() { return wait_lock(timing_.lock_timeout); }

  // Stop, program N and the pump codes, run with the band search, and wait for lock.
  Outcome power_up(unsigned ratio, const PumpCodes& pump = PumpCodes());

  // Write a new N while running: the logic bypasses, searches again and hands back on lock.
  Outcome change_ratio(unsigned ratio);

  // A new band search at the current N; runs the PLL if it was stopped.
  Outcome research();

  // Run in a fixed band, without the search.
  void override_band(unsigned band);
  void release_override();

  void stop();

  // Handle what EVENTS reports: waits out a loss of reference, then for lock.
  Outcome recover(uint16_t events);

  static uint16_t pump_word(const PumpCodes& pump, unsigned first_band);

 private:
  bool wait_status(uint16_t mask, bool value, unsigned max_cycles);

  Bus& bus_;
  Timing timing_;
};

}  // namespace akerin
