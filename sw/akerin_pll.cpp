// Akerin bring-up routines

#include "akerin_pll.h"

namespace akerin {

Status decode_status(uint16_t raw) {
  Status s;
  s.answered = true;
  s.locked = raw & STATUS_LOCKED;
  s.lol = raw & STATUS_LOL;
  s.lor = raw & STATUS_LOR;
  s.cal_fail = raw & STATUS_CAL_FAIL;
  s.cal_done = raw & STATUS_CAL_DONE;
  s.sel_vco = raw & STATUS_SEL_VCO;
  s.unstable = raw & STATUS_UNSTABLE;
  s.acq_timeout = raw & STATUS_ACQ_TIMEOUT;
  s.band = (raw >> STATUS_BAND_SHIFT) & 0x7;
  s.state = (raw >> STATUS_STATE_SHIFT) & 0xF;
  return s;
}

const char* outcome_name(Outcome outcome) {
  switch (outcome) {
    case Outcome::locked: return "locked";
    case Outcome::cal_fail: return "cal_fail";
    case Outcome::unstable: return "unstable";
    case Outcome::acq_timeout: return "acq_timeout";
    case Outcome::lost_reference: return "lost_reference";
    case Outcome::timeout: return "timeout";
    case Outcome::refused: return "refused";
  }
  return "?";
}

bool Pll::check_id() {
  uint16_t id = 0;
  return read(REG_ID, id) && id == ID_VALUE;
}

Status Pll::status() {
  uint16_t raw = 0;
  return read(REG_STATUS, raw) ? decode_status(raw) : Status();
}

uint16_t Pll::take_events() {
  // With the lor pin high the bus is most likely stopped: don't wait for it.
  if (lor_pin()) return NO_REFERENCE;
  uint16_t events = 0;
  if (!read(REG_EVENTS, events)) return NO_REFERENCE;
  events &= EVENT_ALL;
  if (events && !write(REG_EVENTS, events)) events |= NO_REFERENCE;
  return events;
}

Outcome Pll::wait_lock(uint32_t max_ns) {
  uint64_t start = bus_.now_ns();
  for (;;) {
    if (lor_pin()) return Outcome::lost_reference;
    Status s = status();
    if (!s.answered || s.lor) return Outcome::lost_reference;
    if (s.cal_done && s.cal_fail) return Outcome::cal_fail;
    if (s.unstable) return Outcome::unstable;
    if (s.acq_timeout) return Outcome::acq_timeout;
    if (s.locked && s.sel_vco) return Outcome::locked;
    if (bus_.now_ns() - start >= max_ns) return Outcome::timeout;
    bus_.wait_ns(timing_.poll_ns);
  }
}

uint16_t Pll::pump_word(const PumpCodes& pump, unsigned first_band) {
  uint16_t word = 0;
  for (unsigned k = 0; k < 4; ++k) word |= uint16_t(pump.code[first_band + k] & 0x7) << (4 * k);
  return word;
}

Outcome Pll::power_up(unsigned ratio, const PumpCodes& pump) {
  if (ratio < RATIO_MIN || ratio > RATIO_MAX) return Outcome::refused;
  for (unsigned b = 0; b < BANDS; ++b)
    if (pump.code[b] < PUMP_MIN || pump.code[b] > PUMP_MAX) return Outcome::refused;

  // configure with the ring stopped
  if (!stop()) return status().answered ? Outcome::timeout : Outcome::lost_reference;
  uint16_t readback = 0;
  if (!write(REG_RATIO, uint16_t(ratio)) || !write(REG_ICP_LO, pump_word(pump, 0)) ||
      !write(REG_ICP_HI, pump_word(pump, 4)) || !read(REG_RATIO, readback))
    return Outcome::lost_reference;
  if ((readback & 0x1F) != ratio) return Outcome::refused;

  // run with the search
  take_events();
  if (!write(REG_CTRL, CTRL_RUN | CTRL_AUTO_CAL)) return Outcome::lost_reference;
  return wait_lock();
}

Outcome Pll::change_ratio(unsigned ratio) {
  if (ratio < RATIO_MIN || ratio > RATIO_MAX) return Outcome::refused;

  // The logic ignores a write of the current N, so there is no bypass to wait for.
  uint16_t current = 0;
  if (!read(REG_RATIO, current)) return Outcome::lost_reference;
  if ((current & 0x1F) == ratio) return wait_lock();
  if (!write(REG_RATIO, uint16_t(ratio))) return Outcome::lost_reference;
  if (!wait_new_start()) return Outcome::timeout;
  return wait_lock();
}

Outcome Pll::research() {
  uint16_t ctrl = 0;
  if (!read(REG_CTRL, ctrl) || !write(REG_CTRL, CTRL_RUN | (ctrl & CTRL_AUTO_CAL) | CTRL_RESEARCH))
    return Outcome::lost_reference;
  if (!wait_new_start()) return Outcome::timeout;
  return wait_lock();
}

bool Pll::override_band(unsigned band) {
  return write(REG_BAND, uint16_t(band & 0x7)) && write(REG_CTRL, CTRL_RUN) && wait_new_start();
}

bool Pll::release_override() { return write(REG_CTRL, CTRL_RUN | CTRL_AUTO_CAL) && wait_new_start(); }

// The logic moves the output to the reference at once and stops the ring only after its wait, so a
// stop is over when the state reads OFF.
bool Pll::stop() {
  return write(REG_CTRL, CTRL_AUTO_CAL) &&
         wait_status(STATUS_STATE_MASK, uint16_t(STATE_OFF << STATUS_STATE_SHIFT), timing_.stop_ns);
}

Outcome Pll::recover(uint16_t events) {
  if (events & (EVENT_LOR | NO_REFERENCE)) {
    // wait for the bus to answer again
    uint64_t start = bus_.now_ns();
    while (lor_pin() || !status().answered) {
      if (bus_.now_ns() - start >= timing_.reference_ns) return Outcome::lost_reference;
      bus_.wait_ns(timing_.poll_ns);
    }

    // The first reads after the return can show the state from before the loss, so wait out lor's
    // own hold before reading it.
    bus_.wait_ns(timing_.return_ns);
    if (!wait_status(STATUS_LOR, 0, timing_.reference_ns)) return Outcome::lost_reference;
  }
  return wait_lock();
}

// A new start clears cal_done and every flag on the same edge, a cycle or two after the write, so the
// old lock or flag is never read as the new one.
bool Pll::wait_new_start() { return wait_status(STATUS_CAL_DONE, 0, timing_.bypass_ns); }

// Polls STATUS until the bits under mask read value.
bool Pll::wait_status(uint16_t mask, uint16_t value, uint32_t max_ns) {
  uint64_t start = bus_.now_ns();
  for (;;) {
    uint16_t raw = 0;
    if (read(REG_STATUS, raw) && (raw & mask) == value) return true;
    if (bus_.now_ns() - start >= max_ns) return false;
    bus_.wait_ns(timing_.poll_ns);
  }
}

}  // namespace akerin
