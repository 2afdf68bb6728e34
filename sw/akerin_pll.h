// Akerin bring-up routines
#pragma once

#include <cstdint>

#include "akerin_bus.h"
#include "akerin_regs.h"

namespace akerin {

struct Status {
  bool answered = false;   // the bus answered: the reference is running
  bool locked = false;
  bool lol = false;
  bool lor = false;
  bool cal_fail = false;
  bool cal_done = false;
  bool sel_vco = false;
  bool unstable = false;
  bool acq_timeout = false;
  unsigned band = 0;
  unsigned state = 0;
};

Status decode_status(uint16_t raw);

enum class Outcome { locked, cal_fail, unstable, acq_timeout, lost_reference, timeout, refused };

const char* outcome_name(Outcome outcome);

// Pump code of each band, PUMP_MIN..PUMP_MAX.
struct PumpCodes {
  uint8_t code[BANDS] = {3, 3, 3, 3, 3, 3, 3, 3};
};

// Waits and time-outs on the host timer, in ns.
struct Timing {
  uint32_t poll_ns = 30;
  uint32_t bus_ns = 100;          // an access takes two reference cycles (6.4 ns) once presented
  uint32_t bypass_ns = 200;       // a new N or search starts within a few cycles of its write
  uint32_t lock_ns = 6000;        // the logic ends every start by itself within 4.5 us
  uint32_t return_ns = 100;       // lor's own hold after the reference returns, about 14 cycles
  uint32_t reference_ns = 20000;  // the longest loss of reference that recover() waits out
  uint32_t stop_ns = 200;         // the ring stops 8 reference cycles (26 ns) after the output leaves it
};

class Pll {
 public:
  explicit Pll(Bus& bus, Timing timing = Timing()) : bus_(bus), timing_(timing) {}

  bool check_id();
  Status status();

  // The EVENTS bits that were set, cleared; NO_REFERENCE added when the reference is missing.
  uint16_t take_events();

  // Wait for lock; ends early on any flag, or when the reference is missing.
  Outcome wait_lock(uint32_t max_ns);
  Outcome wait_lock() { return wait_lock(timing_.lock_ns); }

  // Stop, program N and the pump codes, run with the band search, and wait for lock.
  Outcome power_up(unsigned ratio, const PumpCodes& pump = PumpCodes());

  // Write a new N while running: the logic bypasses, searches again and hands back on lock.
  Outcome change_ratio(unsigned ratio);

  // A new band search at the current N; runs the PLL if it was stopped.
  Outcome research();

  // Run in a fixed band without the search, and back to the search. False when the bus did not
  // answer.
  bool override_band(unsigned band);
  bool release_override();

  // Write run = 0 and wait until the ring has stopped (state OFF). False when the bus did not answer
  // or the stop did not end within Timing::stop_ns.
  bool stop();

  // Handle what take_events() reported: waits out a loss of reference, then for lock.
  Outcome recover(uint16_t events);

  static uint16_t pump_word(const PumpCodes& pump, unsigned first_band);

 private:
  bool read(uint8_t addr, uint16_t& value) { return bus_.read16(addr, value, timing_.bus_ns); }
  bool write(uint8_t addr, uint16_t value) { return bus_.write16(addr, value, timing_.bus_ns); }
  bool lor_pin() { return bus_.lor_pin_wired() && bus_.lor_pin(); }
  bool wait_status(uint16_t mask, uint16_t value, uint32_t max_ns);
  bool wait_new_start();

  Bus& bus_;
  Timing timing_;
};

}  // namespace akerin
