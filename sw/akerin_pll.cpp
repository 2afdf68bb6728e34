// Akerin bring-up routines

#include "akerin_pll.h"

namespace akerin {

Status decode_status(uint16_t raw) {
  Status s;
  s.locked = raw & STATUS_LOCKED;
  s.lol = raw & STATUS_LOL;
  s.lor = raw & STATUS_LOR;
  s.cal_fail = raw & STATUS_CAL_FAIL;
  s.cal_done = raw & STATUS_CAL_DONE;
  s.sel_vco = raw & STATUS_SEL_VCO;
  s.band = (raw >> STATUS_BAND_SHIFT) & 0x7;
  s.state = (raw >> STATUS_STATE_SHIFT) & 0xF;
  return s;
}

const char* outcome_name(Outcome outcome) {
  switch (outcome) {
    case Outcome::locked: return "locked";
    case Outcome::cal_fail: return "cal_fail";
    case Outcome::lost_reference: return "lost_reference";
    case Outcome::timeout: return "timeout";
    case Outcome::refused: return "refused";
  }
  return "?";
}

bool Pll::check_id() { return bus_.read16(REG_ID) == ID_VALUE; }

Status Pll::status() { return decode_status(bus_.read16(REG_STATUS)); }

uint16_t Pll::take_events() {
  uint16_t events = bus_.read16(REG_EVENTS) & EVENT_ALL;
  if (events) bus_.write16(REG_EVENTS, events);
  return events;
}

Outcome Pll::wait_lock(unsigned max_cycles) {
  for (unsigned waited = 0; waited <= max_cycles; waited += timing_.poll_interval + 1) {
    Status s = status();
    if (s.lor) return Outcome::lost_reference;
    if (s.cal_done && s.cal_fail) return Outcome::cal_fail;
    if (s.locked && s.sel_vco) return Outcome::locked;
    bus_.wait_ref_cycles(timing_.poll_interval);
  }
  return Outcome::timeout;
}

uint16_t Pll::pump_word(const PumpCodes& pump, unsigned first_band) {
  uint16_t word = 0;
  for (unsigned k = 0; k < 4; ++k) word |= uint16_t(pump.code[first_band + k] & 0x7) << (4 * k);
  return word;
}

Outcome Pll::power_up(unsigned ratio, const PumpCodes& pump) {
  if (ratio < RATIO_MIN || ratio > RATIO_MAX) return Outcome::refused;

  // configure while stopped
  stop();
  bus_.write16(REG_RATIO, uint16_t(ratio));
  bus_.write16(REG_ICP_LO, pump_word(pump, 0));
  bus_.write16(REG_ICP_HI, pump_word(pump, 4));
  if ((bus_.read16(REG_RATIO) & 0x1F) != ratio) return Outcome::refused;

  // run with the search
  take_events();
  bus_.write16(REG_CTRL, CTRL_RUN | CTRL_AUTO_CAL);
  return wait_lock();
}

Outcome Pll::change_ratio(unsigned ratio) {
  if (ratio < RATIO_MIN || ratio > RATIO_MAX) return Outcome::refused;
  bus_.write16(REG_RATIO, uint16_t(ratio));

  // The old lock takes a few cycles to drop: wait for the bypass before waiting for the new lock.
  if (!wait_status(STATUS_SEL_VCO, false, 64)) return Outcome::timeout;
  return wait_lock();
}

Outcome Pll::research() {
  uint16_t auto_cal = bus_.read16(REG_CTRL) & CTRL_AUTO_CAL;
  bus_.write16(REG_CTRL, CTRL_RUN | auto_cal | CTRL_RESEARCH);
  if (!wait_status(STATUS_CAL_DONE, false, 64)) return Outcome::timeout;
  return wait_lock();
}

void Pll::override_band(unsigned band) {
  bus_.write16(REG_BAND, uint16_t(band & 0x7));
  bus_.write16(REG_CTRL, CTRL_RUN);
}

void Pll::release_override() { bus_.write16(REG_CTRL, CTRL_RUN | CTRL_AUTO_CAL); }

void Pll::stop() { bus_.write16(REG_CTRL, CTRL_AUTO_CAL); }

Outcome Pll::recover(uint16_t events) {
  // wait for the reference, then for the new search and lock
  if (events & EVENT_LOR) {
    if (!wait_status(STATUS_LOR, false, timing_.lor_timeout)) return Outcome::lost_reference;
  }
  return wait_lock();
}

bool Pll::wait_status(uint16_t mask, bool value, unsigned max_cycles) {
  for (unsigned waited = 0; waited <= max_cycles; waited += timing_.poll_interval + 1) {
    if (bool(bus_.read16(REG_STATUS) & mask) == value) return true;
    bus_.wait_ref_cycles(timing_.poll_interval);
  }
  return false;
}

}  // namespace akerin
