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
  Run(const std::string& name, const ScenarioArgs& args, Bus& bus, const CycleCounter& clock,
      std::FILE* log)
      : name(name), args(args), bus(bus), pll(bus), clock_(clock), log_(log) {}

  void note(const char* text) { std::fprintf(log_, "sw: %lu %s\n", clock_.cycles(), text); }

  void note(const char* what, unsigned value) {
    std::fprintf(log_, "sw: %lu %s %u\n", clock_.cycles(), what, value);
  }

  void result(const char* what, unsigned value) {
    std::fprintf(log_, "result %s = %u\n", what, value);
  }

  void check(const char* what, bool ok) {
    ++checks_;
    if (!ok) ++misses_;
    std::fprintf(log_, "check %s: %s (cycle %lu)\n", what, ok ? "ok" : "MISS", clock_.cycles());
  }

  void report(const char* what, const Status& s) {
    std::fprintf(log_,
                 "sw: %lu %s: locked %d lol %d lor %d cal_fail %d cal_done %d sel_vco %d band %u "
                 "state %u\n",
                 clock_.cycles(), what, s.locked, s.lol, s.lor, s.cal_fail, s.cal_done, s.sel_vco,
                 s.band, s.state);
  }

  void outcome(const char* what, Outcome o) {
    std::fprintf(log_, "sw: %lu %s: %s\n", clock_.cycles(), what, outcome_name(o));
  }

  bool finish() {
    std::fprintf(log_, "scenario %s: %s (%u checks, %u missed)\n", name.c_str(),
                 misses_ ? "miss" : "pass", checks_, misses_);
    std::fflush(log_);
    return misses_ == 0;
  }

  // Waits up to max_cycles for any of the events in mask; returns what was seen and cleared.
  uint16_t wait_event(uint16_t mask, unsigned max_cycles) {
    for (unsigned waited = 0; waited <= max_cycles; waited += 17) {
      uint16_t seen = bus.read16(REG_EVENTS) & EVENT_ALL;
      if (seen & mask) {
        bus.write16(REG_EVENTS, seen);
        return seen;
      }
      bus.wait_ref_cycles(16);
    }
    return 0;
  }

  const std::string name;
  const ScenarioArgs args;
  Bus& bus;
  Pll pll;

 private:
  const CycleCounter& clock_;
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

// reset values alone: no bus write before lock
void power_up_16(Run& r) {
  r.check("id", r.pll.check_id());
  Outcome o = r.pll.wait_lock();
  check_lock(r, o, "lock at reset values");
  r.check("ratio 16", (r.bus.read16(REG_RATIO) & 0x1F) == 16);
  r.check("lock event", r.pll.take_events() & EVENT_LOCK);
}

void power_up_n(Run& r) {
  r.check("id", r.pll.check_id());
  Outcome o = r.pll.power_up(r.args.ratio);
  check_lock(r, o, "power-up");
  r.check("ratio", (r.bus.read16(REG_RATIO) & 0x1F) == r.args.ratio);
}

void cal_fail(Run& r) {
  Outcome o = r.pll.wait_lock();
  r.outcome("search", o);
  r.report("after the search", r.pll.status());
  r.check("cal_fail reported", o == Outcome::cal_fail);

  // a part that can't reach its target is stopped by the driver
  r.bus.wait_ref_cycles(256);
  uint16_t events = r.pll.take_events();
  r.check("cal_fail event", events & EVENT_CAL_FAIL);
  r.check("no lock event", !(events & EVENT_LOCK));
  r.pll.stop();
  Status s = r.pll.status();
  r.report("stopped", s);
  r.check("bypass", !s.sel_vco && !s.locked);
}

void ratio_change(Run& r) {
  Outcome o = r.pll.wait_lock();
  check_lock(r, o, "lock at 16");
  r.pll.take_events();
  r.note("ratio change to", r.args.ratio);
  o = r.pll.change_ratio(r.args.ratio);
  check_lock(r, o, "lock at the new ratio");
  r.check("new ratio", (r.bus.read16(REG_RATIO) & 0x1F) == r.args.ratio);

  // a ratio outside 12..16 is ignored
  r.bus.write16(REG_RATIO, 11);
  r.check("ratio 11 ignored", (r.bus.read16(REG_RATIO) & 0x1F) == r.args.ratio);
}

void loss_of_lock(Run& r) {
  Outcome o = r.pll.wait_lock();
  check_lock(r, o, "lock");
  r.pll.take_events();
  uint16_t seen = r.wait_event(EVENT_LOL, 4000);
  r.note("events", seen);
  r.check("lol event", seen & EVENT_LOL);
  Status s = r.pll.status();
  r.report("after lol", s);
  r.check("bypass after lol", !s.sel_vco);
  o = r.pll.recover(seen);
  check_lock(r, o, "re-lock");
}

void lor_locked(Run& r) {
  Outcome o = r.pll.wait_lock();
  check_lock(r, o, "lock");
  Status before = r.pll.status();
  r.pll.take_events();

  // the driver stalls with the reference; it wakes to the sticky event
  uint16_t seen = r.wait_event(EVENT_LOR, 4000);
  r.note("events", seen);
  r.check("lor event", seen & EVENT_LOR);
  Status s = r.pll.status();
  r.report("reference back", s);
  // The logic searches again once the reference is back, so the band may differ from the one held.
  o = r.pll.recover(seen);
  check_lock(r, o, "re-lock");
  r.note("band before the loss", before.band);
}

void lor_search(Run& r) {
  Outcome o = r.pll.wait_lock();
  r.outcome("power-up", o);
  uint16_t seen = r.pll.take_events();
  r.note("events", seen);
  r.check("lor event", seen & EVENT_LOR);
  o = r.pll.recover(seen | EVENT_LOR);
  check_lock(r, o, "lock after the reference returned");
}

void band_override(Run& r) {
  r.pll.stop();
  r.pll.take_events();
  r.pll.override_band(r.args.band);
  r.note("override band", r.args.band);

  // never locked over 16 lock windows
  unsigned locked_reads = 0;
  for (unsigned waited = 0; waited < 512; waited += 9) {
    if (r.pll.status().locked) ++locked_reads;
    r.bus.wait_ref_cycles(8);
  }
  Status s = r.pll.status();
  r.report("override", s);
  r.result("locked_reads", locked_reads);
  r.check("band in use", s.band == r.args.band);
  r.check("never locked", locked_reads == 0 && !(r.pll.take_events() & EVENT_LOCK));
}

void search_from_stop(Run& r) {
  r.pll.stop();
  r.bus.wait_ref_cycles(16);
  Outcome o = r.pll.research();
  check_lock(r, o, "lock after the search");
}

void hold_lock(Run& r) {
  Outcome o = r.pll.wait_lock();
  check_lock(r, o, "lock");
  r.pll.take_events();
  unsigned unlocked_reads = 0;
  for (unsigned window = 0; window < r.args.windows; ++window) {
    r.bus.wait_ref_cycles(31);
    if (!r.pll.status().locked) ++unlocked_reads;
  }
  uint16_t events = r.pll.take_events();
  r.result("windows_watched", r.args.windows);
  r.result("unlocked_reads", unlocked_reads);
  r.check("stayed locked", unlocked_reads == 0 && !(events & EVENT_LOL));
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

bool run_scenario(const std::string& name, const ScenarioArgs& args, Bus& bus,
                  const CycleCounter& clock, std::FILE* log) {
  auto it = table().find(name);
  if (it == table().end()) {
    std::fprintf(log, "scenario %s: unknown\n", name.c_str());
    std::fflush(log);
    return false;
  }
  Run run(name, args, bus, clock, log);
  std::fprintf(log, "scenario %s: start\n", name.c_str());
  it->second(run);
  return run.finish();
}

}  // namespace akerin
