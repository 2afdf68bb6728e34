// Akerin driver host test

#include <cmath>
#include <cstdio>
#include <limits>
#include <utility>
#include <vector>

#include "akerin_pll.h"
#include "akerin_regs.h"

using namespace akerin;

namespace {

unsigned passed = 0, failed = 0;

void expect(const char* what, bool ok) {
  std::printf("%-4s %s\n", ok ? "PASS" : "FAIL", what);
  ok ? ++passed : ++failed;
}

constexpr double TREF_NS = 3.2;
constexpr unsigned STOP_WAIT_CYC = 8;    // as rtl/akerin_pkg.sv
constexpr unsigned LOCK_HELD_CYC = 2048;
constexpr double NEVER = std::numeric_limits<double>::infinity();

// A register model of the logic, stepped on reference edges as the RTL is: the sequencer's states and
// counts, the stop's wait with the ring running, the monitor's trip 20 ns after the reference stops, lor
// brought into the ref domain two edges after its return, 8 edges of hold, then a new search, or FAIL
// again for a part that was parked there. Accesses complete on the second reference edge after they
// start and time out on the host timer.
class Device : public Bus {
 public:
  unsigned search_cycles = 300;   // hold rising to the end of the search
  unsigned lock_cycles = 600;     // loop closed to lock
  bool fail_search = false;
  bool never_lock = false;        // the loop can't pull in
  bool slips = false;             // loses lock slip_cycles after every lock
  unsigned slip_cycles = 400;
  bool wired = false;
  double gap_from = NEVER, gap_to = NEVER;   // reference missing, ns

  std::vector<std::pair<uint8_t, uint16_t>> writes;
  std::vector<unsigned> write_states;   // the sequencer's state as each write took effect
  uint16_t ctrl = CTRL_RESET, ratio = RATIO_RESET, band_set = 0, icp_lo = ICP_RESET, icp_hi = ICP_RESET;
  uint16_t events = 0;
  unsigned state = STATE_OFF, band = 4, searches = 0;
  bool locked = false, lol = false, cal_done = false, cal_fail = false, sel_vco = false;
  bool unstable = false, acq_timeout = false, trip = false;
  double now = 0.0;
  double t_lock = NEVER;          // the last lock

  // A read samples the registers as its closing edge finds them, before that edge's own step.
  bool read16(uint8_t addr, uint16_t& value, uint32_t timeout_ns) override {
    if (!complete(timeout_ns)) return false;
    close();
    switch (addr) {
      case REG_CTRL: value = ctrl; break;
      case REG_RATIO: value = ratio; break;
      case REG_BAND: value = band_set; break;
      case REG_ICP_LO: value = icp_lo; break;
      case REG_ICP_HI: value = icp_hi; break;
      case REG_STATUS: value = status(); break;
      case REG_EVENTS: value = events; break;
      case REG_ID: value = ID_VALUE; break;
      default: value = 0; break;
    }
    advance(now);
    return true;
  }

  // A write takes effect on its closing edge; the sequencer reacts to a new start on the next one.
  bool write16(uint8_t addr, uint16_t value, uint32_t timeout_ns) override {
    if (!complete(timeout_ns)) return false;
    close();
    writes.emplace_back(addr, value);
    write_states.push_back(state);
    switch (addr) {
      case REG_CTRL:
        if ((value & CTRL_RESEARCH) || bool(value & CTRL_AUTO_CAL) != bool(ctrl & CTRL_AUTO_CAL)) restart = true;
        ctrl = value & (CTRL_RUN | CTRL_AUTO_CAL);
        break;
      case REG_RATIO:
        if (value >= RATIO_MIN && value <= RATIO_MAX && value != ratio) {
          ratio = value;
          restart = true;
        }
        break;
      case REG_BAND:
        if (!(ctrl & CTRL_AUTO_CAL) && (value & 7) != band_set) restart = true;
        band_set = value & 7;
        break;
      case REG_ICP_LO: icp_lo = clamp(value); break;
      case REG_ICP_HI: icp_hi = clamp(value); break;
      case REG_EVENTS: events &= ~value; break;
      default: break;
    }
    if (restart) restart_in_ = 2;
    restart = false;
    advance(now);
    return true;
  }

  uint64_t now_ns() override { return uint64_t(now); }

  void wait_ns(uint32_t ns) override {
    now += ns;
    advance(now);
  }

  bool lor_pin_wired() const override { return wired; }
  bool lor_pin() override { return trip; }

  uint16_t status() const {
    return uint16_t((locked ? STATUS_LOCKED : 0) | (lol ? STATUS_LOL : 0) | (lor_ref() ? STATUS_LOR : 0) |
                    (cal_fail ? STATUS_CAL_FAIL : 0) | (cal_done ? STATUS_CAL_DONE : 0) |
                    (sel_vco ? STATUS_SEL_VCO : 0) | (band << STATUS_BAND_SHIFT) |
                    (state << STATUS_STATE_SHIFT) | (unstable ? STATUS_UNSTABLE : 0) |
                    (acq_timeout ? STATUS_ACQ_TIMEOUT : 0));
  }

 private:
  static uint16_t clamp(uint16_t word) {
    uint16_t out = 0;
    for (unsigned k = 0; k < 4; ++k) {
      unsigned code = (word >> (4 * k)) & 7;
      code = code < PUMP_MIN ? PUMP_MIN : code > PUMP_MAX ? PUMP_MAX : code;
      out |= uint16_t(code << (4 * k));
    }
    return out;
  }

  bool lor_ref() const { return lor_sync[1]; }

  bool ref_at(double t) const { return !(t >= gap_from && t < gap_to); }

  // the first reference edge after t
  double next_edge(double t) const {
    double edge = (std::floor(t / TREF_NS + 1e-9) + 1) * TREF_NS;
    if (!ref_at(edge)) edge = (gap_to == NEVER) ? NEVER : std::ceil(gap_to / TREF_NS - 1e-9) * TREF_NS;
    return edge;
  }

  // An access is presented on the next edge, or on the edge that ended the access before it, and
  // completes on the edge after.
  bool complete(uint32_t timeout_ns) {
    double present = (now == last_done_) ? now : next_edge(now);
    double done = next_edge(present);
    if (done > now + timeout_ns) {
      now += timeout_ns;
      advance(now);
      return false;
    }
    now = last_done_ = done;
    return true;
  }

  // every edge before the closing one
  void close() { advance(now - 0.1); }

  void advance(double t) {
    while (edge_ <= t) {
      if (!trip && state != STATE_OFF && edge_ > gap_from + 20.0 && edge_ < gap_to) trip = true;
      if (ref_at(edge_)) step();
      edge_ += TREF_NS;
    }
  }

  void begin_search() {
    state = (ctrl & CTRL_AUTO_CAL) ? STATE_SEARCH : STATE_WAIT;
    sel_vco = locked = cal_done = cal_fail = unstable = acq_timeout = false;
    tmr_ = (ctrl & CTRL_AUTO_CAL) ? search_cycles : 128;
    ++searches;
  }

  void close_loop() {
    state = STATE_ACQUIRE;
    cal_done = true;
    tmr_ = 0;
  }

  void park() {
    state = STATE_FAIL;
    sel_vco = locked = false;
  }

  // one reference edge of the sequencer
  void step() {
    lor_sync[1] = lor_sync[0];
    lor_sync[0] = trip;
    bool again = restart_in_ != 0 && --restart_in_ == 0;
    if (again) lost_once_ = false;
    if (!(ctrl & CTRL_RUN) && state != STATE_OFF && state != STATE_STOP) {
      state = STATE_STOP;
      sel_vco = locked = lol = cal_done = cal_fail = unstable = acq_timeout = false;
      lost_once_ = false;
      tmr_ = STOP_WAIT_CYC - 1;
      return;
    }
    if (lor_ref() && state != STATE_LOR && state != STATE_OFF && state != STATE_STOP) {
      lor_parked_ = state == STATE_FAIL;
      lor_restart_ = false;
      state = STATE_LOR;
      locked = false;
      tmr_ = 8;
      events |= EVENT_LOR;
      return;
    }
    if (again && state == STATE_LOR) lor_restart_ = true;
    if (again && state != STATE_LOR && state != STATE_STOP && state != STATE_OFF) {
      begin_search();
      return;
    }
    switch (state) {
      case STATE_OFF:
        if ((ctrl & CTRL_RUN) && !lor_ref()) begin_search();
        break;
      // the ring stops at the end of the wait, and the fb domain's reset clears the trip
      case STATE_STOP:
        if (tmr_ > 0) --tmr_;
        else {
          state = STATE_OFF;
          trip = false;
        }
        break;
      case STATE_SEARCH:
        if (--tmr_ == 0) {
          band = 6;
          if (fail_search) {
            park();
            cal_done = cal_fail = true;
            events |= EVENT_CAL_FAIL;
          } else close_loop();
        }
        break;
      case STATE_WAIT:
        if (--tmr_ == 0) {
          band = band_set;
          close_loop();
        }
        break;
      case STATE_ACQUIRE:
        ++tmr_;
        if (!never_lock && tmr_ >= lock_cycles) {
          state = STATE_LOCKED;
          sel_vco = locked = true;
          lol = false;
          events |= EVENT_LOCK;
          tmr_ = 0;
          held_ = 0;
          t_lock = edge_;
        } else if (tmr_ >= 1024) {
          park();
          acq_timeout = true;
          events |= EVENT_ACQ_TIMEOUT;
        }
        break;
      case STATE_LOCKED:
        ++held_;
        if (slips && ++tmr_ >= slip_cycles) {
          lol = true;
          events |= EVENT_LOL;
          if (lost_once_ && lost_band_ == band) {
            park();
            unstable = true;
            events |= EVENT_UNSTABLE;
          } else {
            lost_once_ = true;
            lost_band_ = band;
            begin_search();
          }
        } else if (held_ >= LOCK_HELD_CYC) lost_once_ = false;
        break;
      case STATE_LOR:
        if (!lor_ref()) {
          if (lor_parked_ && !lor_restart_) state = STATE_FAIL;
          else if (lor_parked_) begin_search();
          else {
            lol = true;
            events |= EVENT_LOL;
            begin_search();
          }
        } else if (tmr_ > 0) --tmr_;
        else trip = false;
        break;
      default: break;
    }
  }

  double edge_ = TREF_NS;
  double last_done_ = -1.0;
  bool lor_sync[2] = {false, false};
  bool restart = false;
  unsigned restart_in_ = 0;
  unsigned tmr_ = 0;
  unsigned held_ = 0;
  bool lost_once_ = false;
  unsigned lost_band_ = 0;
  bool lor_parked_ = false;
  bool lor_restart_ = false;
};

// Stop the reference from `from` to `to` ns after now, and poll take_events() until the driver sees it.
uint16_t outage(Device& dev, Pll& pll, double from, double to) {
  dev.gap_from = dev.now + from;
  dev.gap_to = dev.now + to;
  uint16_t events = 0;
  while (!(events & NO_REFERENCE) && dev.now < dev.gap_to) {
    events |= pll.take_events();
    dev.wait_ns(30);
  }
  return events;
}

}  // namespace

int main() {
  std::printf("akerin driver host test\n");

  // pack the pump codes
  PumpCodes pump;
  for (unsigned b = 0; b < BANDS; ++b) pump.code[b] = uint8_t(2 + b % 4);
  expect("pump word bands 0..3", Pll::pump_word(pump, 0) == 0x5432);
  expect("pump word bands 4..7", Pll::pump_word(pump, 4) == 0x5432);

  // decode the status fields
  Status s = decode_status(STATUS_LOCKED | STATUS_SEL_VCO | (5u << STATUS_BAND_SHIFT) | (9u << STATUS_STATE_SHIFT));
  expect("status locked, band 5, state 9", s.locked && s.sel_vco && !s.lol && s.band == 5 && s.state == 9);
  s = decode_status(STATUS_LOR | STATUS_CAL_FAIL | STATUS_ACQ_TIMEOUT);
  expect("status lor, cal_fail and acq_timeout only",
         s.lor && s.cal_fail && s.acq_timeout && !s.unstable && !s.locked && !s.cal_done && s.band == 0);
  s = decode_status(STATUS_UNSTABLE);
  expect("status unstable only", s.unstable && !s.acq_timeout && s.answered);

  // reset values lock with no write
  {
    Device dev;
    Pll pll(dev);
    expect("lock from reset values", pll.wait_lock() == Outcome::locked && dev.writes.empty());
  }

  // power-up at N = 12: stop, configure, run
  {
    Device dev;
    Pll pll(dev);
    Outcome o = pll.power_up(12, pump);
    bool order = dev.writes.size() >= 5 && dev.writes[0].first == REG_CTRL && !(dev.writes[0].second & CTRL_RUN) &&
                 dev.writes[1] == std::make_pair(uint8_t(REG_RATIO), uint16_t(12)) &&
                 dev.writes[2] == std::make_pair(uint8_t(REG_ICP_LO), uint16_t(0x5432)) &&
                 dev.writes.back() == std::make_pair(uint8_t(REG_CTRL), uint16_t(CTRL_RUN | CTRL_AUTO_CAL));
    expect("power-up at 12 locks", o == Outcome::locked && dev.ratio == 12 && dev.icp_hi == 0x5432);
    expect("power-up writes stop, ratio, pump codes, ..., run", order);
    expect("power-up refuses 11 and 17", pll.power_up(11) == Outcome::refused && pll.power_up(17) == Outcome::refused);
    std::size_t writes = dev.writes.size();
    PumpCodes low, high;
    low.code[2] = 1;
    high.code[7] = 6;
    expect("power-up refuses pump codes 1 and 6, writing nothing",
           pll.power_up(12, low) == Outcome::refused && pll.power_up(12, high) == Outcome::refused &&
           dev.writes.size() == writes);
  }

  // the logic's own flags end the wait
  {
    Device dev;
    dev.fail_search = true;
    Pll pll(dev);
    expect("cal_fail reported", pll.wait_lock() == Outcome::cal_fail);
  }
  {
    Device dev;
    dev.never_lock = true;
    Pll pll(dev);
    Outcome o = pll.wait_lock();
    expect("acq_timeout reported before the driver's own time-out",
           o == Outcome::acq_timeout && dev.now < 5000 && (pll.take_events() & EVENT_ACQ_TIMEOUT));
  }
  {
    Device dev;
    dev.slips = true;
    Pll pll(dev);
    Outcome first = pll.wait_lock();
    uint16_t events = 0;
    Outcome o = Outcome::timeout;
    while (dev.now < 20000 && o != Outcome::unstable) {
      events |= pll.take_events();
      o = pll.recover(events);
    }
    events |= pll.take_events();
    expect("a loop that keeps losing lock ends unstable, after two locks",
           first == Outcome::locked && o == Outcome::unstable && (events & EVENT_UNSTABLE) && dev.searches == 2);
    expect("research clears unstable", (dev.slips = false, pll.research()) == Outcome::locked && !dev.unstable);
  }

  // A stop ends only when the ring has stopped, STOP_WAIT_CYC cycles after the output left it, and
  // power_up() configures nothing before that.
  {
    Device dev;
    Pll pll(dev);
    pll.wait_lock();
    double from = dev.now;
    bool stopped = pll.stop();
    expect("stop returns once the ring has stopped", stopped && dev.state == STATE_OFF && !dev.sel_vco &&
           dev.now - from >= STOP_WAIT_CYC * TREF_NS);
  }
  {
    Device dev;
    Pll pll(dev);
    pll.wait_lock();
    Outcome o = pll.power_up(13);
    bool ordered = dev.writes.size() == 6 && dev.write_states[0] == STATE_LOCKED;
    for (std::size_t k = 1; k < dev.writes.size(); ++k) ordered = ordered && dev.write_states[k] == STATE_OFF;
    expect("power-up writes RATIO, the pump codes, EVENTS and run only once the stop has ended",
           o == Outcome::locked && ordered);
  }
  {
    Device dev;
    Pll pll(dev);
    pll.wait_lock();
    dev.gap_from = dev.now + 10;
    dev.gap_to = NEVER;
    expect("stop with the reference gone in the wait returns false", !pll.stop() && dev.state == STATE_STOP);
  }

  // losses of lock further apart than LOCK_HELD_CYC relock each time
  {
    Device dev;
    dev.slips = true;
    dev.slip_cycles = LOCK_HELD_CYC + 400;
    Pll pll(dev);
    Outcome o = pll.wait_lock();
    unsigned relocks = 0;
    while (o == Outcome::locked && relocks < 3) {
      uint16_t events = 0;
      while (!(events & EVENT_LOL) && dev.now < 100000) {
        events |= pll.take_events();
        dev.wait_ns(50);
      }
      o = pll.recover(events);
      if (o == Outcome::locked) ++relocks;
    }
    expect("losses of lock LOCK_HELD_CYC + 400 cycles apart relock each time", relocks == 3 && !dev.unstable);
  }

  // an outage while parked leaves the part parked with its flag, and recover() reports it
  {
    Device dev;
    dev.fail_search = true;
    Pll pll(dev);
    Outcome first = pll.wait_lock();
    pll.take_events();
    unsigned searches = dev.searches;
    uint16_t events = outage(dev, pll, 100, 1100);
    Outcome o = pll.recover(events);
    uint16_t after = pll.take_events();
    expect("an outage while parked with cal_fail: recover() reports cal_fail, with no new search",
           first == Outcome::cal_fail && (events & NO_REFERENCE) && o == Outcome::cal_fail &&
           dev.state == STATE_FAIL && dev.searches == searches && (after & EVENT_LOR) && !(after & EVENT_LOL));
  }

  // the driver's own time-out, on the host timer
  {
    Device dev;
    dev.search_cycles = 100000;
    Pll pll(dev, Timing{30, 100, 200, 500, 100, 1000});
    expect("time-out without lock", pll.wait_lock() == Outcome::timeout && dev.now >= 500 && dev.now < 560);
  }

  // loss of reference while locked, seen by the bus time-out, then with the lor pin wired
  for (bool wired : {false, true}) {
    Device dev;
    dev.wired = wired;
    Pll pll(dev);
    pll.wait_lock();
    pll.take_events();
    uint16_t events = outage(dev, pll, 200, 1200);
    double seen = dev.now - dev.gap_from;
    Outcome o = pll.recover(events);
    uint16_t after = pll.take_events();
    // an access already on the bus when the reference stops ends by its time-out, pin or not
    bool quick = seen < 200;
    expect(wired ? "lor pin seen during the outage" : "bus time-out seen during the outage",
           (events & NO_REFERENCE) && quick);
    expect(wired ? "recovery with the pin re-locks after a new search" : "recovery re-locks after a new search",
           o == Outcome::locked && dev.t_lock > dev.gap_to && (after & EVENT_LOR) && (after & EVENT_LOL));
  }

  // a reference that never returns
  {
    Device dev;
    Pll pll(dev, Timing{30, 100, 200, 6000, 100, 3000});
    pll.wait_lock();
    dev.gap_from = dev.now + 50;
    double from = dev.now;
    dev.wait_ns(100);
    Outcome o = pll.recover(pll.take_events());
    expect("a lost reference that never returns", o == Outcome::lost_reference && dev.now - from > 3000 &&
           dev.now - from < 3400);
  }

  // ratio change
  {
    Device dev;
    Pll pll(dev);
    pll.wait_lock();
    std::size_t writes = dev.writes.size();
    double from = dev.now;
    expect("ratio change to the current N returns at once",
           pll.change_ratio(16) == Outcome::locked && dev.writes.size() == writes && dev.now - from < 40);
    expect("ratio change to 13", pll.change_ratio(13) == Outcome::locked && dev.ratio == 13);
    expect("ratio change refuses 20", pll.change_ratio(20) == Outcome::refused && dev.ratio == 13);
  }

  // a new search, also from a stopped PLL
  {
    Device dev;
    Pll pll(dev);
    pll.wait_lock();
    unsigned before = dev.searches;
    expect("research re-locks", pll.research() == Outcome::locked && dev.searches == before + 1);
    pll.stop();
    dev.wait_ns(100);
    expect("stop leaves the output on bypass", dev.state == STATE_OFF && !dev.sel_vco);
    expect("research runs a stopped PLL", pll.research() == Outcome::locked && (dev.ctrl & CTRL_RUN));
  }

  // a release from a parked override never reads the old flag as the new start's
  {
    Device dev;
    dev.never_lock = true;
    Pll pll(dev);
    pll.override_band(2);
    Outcome parked = pll.wait_lock();
    dev.never_lock = false;
    bool ok = pll.release_override();
    expect("release after an acquisition time-out waits for the new search, then locks",
           parked == Outcome::acq_timeout && ok && pll.wait_lock() == Outcome::locked && !dev.acq_timeout);
  }

  // band override and its release
  {
    Device dev;
    Pll pll(dev);
    pll.wait_lock();
    bool ok = pll.override_band(3);
    Outcome o = pll.wait_lock();
    expect("override runs in band 3 and locks", ok && o == Outcome::locked && dev.band == 3 &&
           !(dev.ctrl & CTRL_AUTO_CAL));
    ok = pll.release_override();
    dev.wait_ns(20);
    expect("release returns to the search", ok && dev.state == STATE_SEARCH && (dev.ctrl & CTRL_AUTO_CAL));
    expect("and locks", pll.wait_lock() == Outcome::locked && dev.band == 6);
  }

  std::printf("%u passed, %u failed\n", passed, failed);
  return failed ? 1 : 0;
}
