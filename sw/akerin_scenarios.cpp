// Akerin bring-up scenarios of the logic bench

#include "akerin_scenarios.h"

#include <functional>
#include <map>

#include "akerin_pll.h"
#include "akerin_regs.h"

namespace akerin {
namespace {

class Run {
 public:
  Run(const std::string& name, const ScenarioArgs& args, Bus& bus, std::FILE* log)
      : name(name), args(args), bus(bus), pll(bus), log_(log) {}

  unsigned long now() { return (unsigned long)bus.now_ns(); }

  void note(const char* text) { std::fprintf(log_, "sw: %lu ns %s\n", now(), text); }

  void note(const char* what, unsigned value) {
    std::fprintf(log_, "sw: %lu ns %s %u\n", now(), what, value);
  }

  void result(const char* what, unsigned long value) {
    std::fprintf(log_, "result %s = %lu\n", what, value);
  }

  void check(const char* what, bool ok) {
    ++checks_;
    if (!ok) ++misses_;
    std::fprintf(log_, "check %s: %s (at %lu ns)\n", what, ok ? "ok" : "MISS", now());
  }

  void report(const char* what, const Status& s) {
    std::fprintf(log_,
                 "sw: %lu ns %s: answered %d locked %d lol %d lor %d cal_fail %d cal_done %d sel_vco %d "
                 "unstable %d acq_timeout %d band %u state %u\n",
                 now(), what, s.answered, s.locked, s.lol, s.lor, s.cal_fail, s.cal_done, s.sel_vco,
                 s.unstable, s.acq_timeout, s.band, s.state);
  }

  void outcome(const char* what, Outcome o) {
    std::fprintf(log_, "sw: %lu ns %s: %s\n", now(), what, outcome_name(o));
  }

  bool finish() {
    std::fprintf(log_, "scenario %s: %s (%u checks, %u missed)\n", name.c_str(),
                 misses_ ? "miss" : "pass", checks_, misses_);
    std::fflush(log_);
    return misses_ == 0;
  }

  // Polls take_events() until one of the bits in mask, or max_ns of the host timer; returns what it saw.
  uint16_t wait_event(uint16_t mask, uint32_t max_ns) {
    uint64_t start = bus.now_ns();
    uint16_t seen = 0;
    while (!(seen & mask) && bus.now_ns() - start < max_ns) {
      seen |= pll.take_events();
      bus.wait_ns(50);
    }
    return seen;
  }

  const std::string name;
  const ScenarioArgs args;
  Bus& bus;
  Pll pll;

 private:
  std::FILE* log_;
  unsigned checks_ = 0;
  unsigned misses_ = 0;
};

// check the locked state
void check_lock(Run& r, Outcome o, const char* what) {
  r.outcome(what, o);
  Status s = r.pll.status();
  r.report(what, s);
  r.check("locked", o == Outcome::locked && s.locked && s.sel_vco && s.cal_done && !s.cal_fail);
  r.result("band", s.band);
}

uint16_t read_reg(Run& r, uint8_t addr) {
  uint16_t value = 0xFFFF;
  r.bus.read16(addr, value, 100);
  return value;
}

// reset values alone: no bus write before lock
void power_up_16(Run& r) {
  r.check("id", r.pll.check_id());
  Outcome o = r.pll.wait_lock();
  check_lock(r, o, "lock at reset values");
  r.result("lock_ns", r.now());
  r.check("ratio 16", (read_reg(r, REG_RATIO) & 0x1F) == 16);
  r.check("lock event", r.pll.take_events() & EVENT_LOCK);
}

// power_up refuses pump codes outside 2..5 before writing anything, then runs at the asked ratio
void power_up_n(Run& r) {
  r.check("id", r.pll.check_id());
  PumpCodes bad;
  bad.code[0] = 1;
  r.check("pump code 1 refused", r.pll.power_up(r.args.ratio, bad) == Outcome::refused);
  bad.code[0] = 6;
  r.check("pump code 6 refused", r.pll.power_up(r.args.ratio, bad) == Outcome::refused);
  r.check("still running at N = 16", (read_reg(r, REG_RATIO) & 0x1F) == 16 && (read_reg(r, REG_CTRL) & CTRL_RUN));
  // the model's pump is fitted at code 3, so the codes written are the defaults
  Outcome o = r.pll.power_up(r.args.ratio, PumpCodes());
  check_lock(r, o, "power-up");
  r.check("ratio", (read_reg(r, REG_RATIO) & 0x1F) == r.args.ratio);
  r.check("pump codes", read_reg(r, REG_ICP_LO) == 0x3333 && read_reg(r, REG_ICP_HI) == 0x3333);
}

void cal_fail(Run& r) {
  Outcome o = r.pll.wait_lock();
  r.outcome("search", o);
  r.report("after the search", r.pll.status());
  r.check("cal_fail reported", o == Outcome::cal_fail);

  // a part that can't reach its target is stopped by the driver
  r.bus.wait_ns(800);
  uint16_t events = r.pll.take_events();
  r.check("cal_fail event", events & EVENT_CAL_FAIL);
  r.check("no lock event", !(events & EVENT_LOCK));
  r.check("stopped", r.pll.stop());
  r.bus.wait_ns(20);
  Status s = r.pll.status();
  r.report("stopped", s);
  r.check("bypass", !s.sel_vco && !s.locked && s.state == STATE_OFF);
}

void ratio_change(Run& r) {
  Outcome o = r.pll.wait_lock();
  check_lock(r, o, "lock at 16");
  r.pll.take_events();

  // the current N writes nothing and returns at once
  uint64_t from = r.bus.now_ns();
  o = r.pll.change_ratio(16);
  r.result("same_ratio_ns", (unsigned long)(r.bus.now_ns() - from));
  r.check("same N returns at once, locked", o == Outcome::locked && r.bus.now_ns() - from < 100);
  r.check("no event", r.pll.take_events() == 0);

  r.note("ratio change to", r.args.ratio);
  o = r.pll.change_ratio(r.args.ratio);
  check_lock(r, o, "lock at the new ratio");
  r.check("new ratio", (read_reg(r, REG_RATIO) & 0x1F) == r.args.ratio);

  // a ratio outside 12..16 is ignored
  r.bus.write16(REG_RATIO, 11, 100);
  r.check("ratio 11 ignored", (read_reg(r, REG_RATIO) & 0x1F) == r.args.ratio);
}

void loss_of_lock(Run& r) {
  Outcome o = r.pll.wait_lock();
  check_lock(r, o, "lock");
  r.pll.take_events();
  uint16_t seen = r.wait_event(EVENT_LOL, 12000);
  r.note("events", seen);
  r.check("lol event", seen & EVENT_LOL);
  Status s = r.pll.status();
  r.report("after lol", s);
  r.check("bypass after lol", !s.sel_vco);
  o = r.pll.recover(seen);
  check_lock(r, o, "re-lock");
}

// The reference stops while locked: the driver's poll of EVENTS times out on the host timer, and
// recover() waits for the bus and lor, then for the new lock.
void lor_locked(Run& r) {
  Outcome o = r.pll.wait_lock();
  check_lock(r, o, "lock");
  Status before = r.pll.status();
  r.pll.take_events();

  uint16_t seen = r.wait_event(NO_REFERENCE, 12000);
  r.note("events", seen);
  r.result("no_reference_ns", r.now());
  r.check("bus time-out seen", seen & NO_REFERENCE);
  o = r.pll.recover(seen);
  r.result("recovered_ns", r.now());
  // The logic searches again once the reference is back, so the band may differ from the one held.
  check_lock(r, o, "re-lock");
  uint16_t events = r.pll.take_events();
  r.check("lor and lol events after the return", (events & EVENT_LOR) && (events & EVENT_LOL));
  r.note("band before the loss", before.band);
}

// The reference stops during the search, with the lor pin wired: wait_lock() ends on the pin.
void lor_search(Run& r) {
  Outcome o = r.pll.wait_lock();
  r.outcome("power-up", o);
  r.result("no_reference_ns", r.now());
  r.check("lost reference reported", o == Outcome::lost_reference);
  uint16_t seen = r.pll.take_events();
  r.note("events", seen);
  o = r.pll.recover(seen | NO_REFERENCE);
  check_lock(r, o, "lock after the reference returned");
  r.check("lor event", r.pll.take_events() & EVENT_LOR);
}

// A band whose loop can't lock: the logic's acquisition time-out ends the wait with the output on
// the reference, and release_override() returns to the search, which locks.
void band_override(Run& r) {
  r.check("stopped", r.pll.stop());
  r.pll.take_events();
  r.check("override written", r.pll.override_band(r.args.band));
  r.note("override band", r.args.band);
  Outcome o = r.pll.wait_lock();
  r.outcome("override", o);
  Status s = r.pll.status();
  r.report("override", s);
  uint16_t events = r.pll.take_events();
  r.check("band in use", s.band == r.args.band);
  r.check("acquisition time-out, output on the reference",
          o == Outcome::acq_timeout && s.acq_timeout && !s.sel_vco && s.state == STATE_FAIL);
  r.check("acq_timeout event, no lock event", (events & EVENT_ACQ_TIMEOUT) && !(events & EVENT_LOCK));
  r.check("released", r.pll.release_override());
  o = r.pll.wait_lock();
  check_lock(r, o, "lock after the release");
  r.check("time-out cleared", !r.pll.status().acq_timeout);
}

void search_from_stop(Run& r) {
  r.pll.stop();
  r.bus.wait_ns(50);
  Outcome o = r.pll.research();
  check_lock(r, o, "lock after the search");
}

void hold_lock(Run& r) {
  Outcome o = r.pll.wait_lock();
  check_lock(r, o, "lock");
  r.pll.take_events();
  // a status read every 100 ns for the asked number of lock windows (102.4 ns each)
  unsigned reads = 0, unlocked_reads = 0;
  uint64_t until = r.bus.now_ns() + uint64_t(r.args.windows) * 1024 / 10;
  while (r.bus.now_ns() < until) {
    r.bus.wait_ns(100);
    ++reads;
    if (!r.pll.status().locked) ++unlocked_reads;
  }
  uint16_t events = r.pll.take_events();
  r.result("windows_watched", r.args.windows);
  r.result("reads", reads);
  r.result("unlocked_reads", unlocked_reads);
  r.check("stayed locked", unlocked_reads == 0 && !(events & (EVENT_LOL | NO_REFERENCE)));
}

const std::map<std::string, std::function<void(Run&)>>& table() {
  static const std::map<std::string, std::function<void(Run&)>> scenarios = {
      {"power_up_16", power_up_16},   {"power_up_n", power_up_n},
      {"cal_fail", cal_fail},         {"ratio_change", ratio_change},
      {"loss_of_lock", loss_of_lock}, {"lor_locked", lor_locked},
      {"lor_search", lor_search},     {"band_override", band_override},
      {"search_from_stop", search_from_stop}, {"hold_lock", hold_lock},
  };
  return scenarios;
}

}  // namespace

bool scenario_known(const std::string& name) { return table().count(name) != 0; }

bool run_scenario(const std::string& name, const ScenarioArgs& args, Bus& bus, std::FILE* log) {
  auto it = table().find(name);
  if (it == table().end()) {
    std::fprintf(log, "scenario %s: unknown\n", name.c_str());
    std::fflush(log);
    return false;
  }
  Run run(name, args, bus, log);
  std::fprintf(log, "scenario %s: start\n", name.c_str());
  it->second(run);
  return run.finish();
}

}  // namespace akerin
