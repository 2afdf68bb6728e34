// Akerin driver host test

#include <cstdio>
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

// A register model of the logic: locks lock_after cycles after run with auto_cal, or reports
// cal_fail, or loses the reference for a while.
class Device : public Bus {
 public:
  unsigned lock_after = 300;
  bool fail_search = false;
  unsigned lor_from = ~0u, lor_to = ~0u;
  std::vector<std::pair<uint8_t, uint16_t>> writes;
  uint16_t ctrl = CTRL_RESET, ratio = RATIO_RESET, band = 0, icp_lo = ICP_RESET, icp_hi = ICP_RESET;
  uint16_t events = 0;
  unsigned long now = 0, started = 0;

  uint16_t read16(uint8_t addr) override {
    tick();
    switch (addr) {
      case REG_CTRL: return ctrl;
      case REG_RATIO: return ratio;
      case REG_BAND: return band;
      case REG_ICP_LO: return icp_lo;
      case REG_ICP_HI: return icp_hi;
      case REG_STATUS: return status();
      case REG_EVENTS: return events;
      case REG_ID: return ID_VALUE;
      default: return 0;
    }
  }

  void write16(uint8_t addr, uint16_t value) override {
    tick();
    writes.emplace_back(addr, value);
    switch (addr) {
      case REG_CTRL:
        if ((value & CTRL_RUN) && (!(ctrl & CTRL_RUN) || (value & CTRL_RESEARCH))) started = now;
        ctrl = value & (CTRL_RUN | CTRL_AUTO_CAL);
        break;
      case REG_RATIO:
        if (value >= RATIO_MIN && value <= RATIO_MAX && value != ratio) {
          ratio = value;
          started = now;
        }
        break;
      case REG_BAND: band = value & 7; break;
      case REG_ICP_LO: icp_lo = value; break;
      case REG_ICP_HI: icp_hi = value; break;
      case REG_EVENTS: events &= ~value; break;
      default: break;
    }
  }

  void wait_ref_cycles(unsigned cycles) override {
    for (unsigned k = 0; k < cycles; ++k) tick();
  }

 private:
  bool lor() const { return now >= lor_from && now < lor_to; }

  uint16_t status() {
    uint16_t s = 0;
    bool running = ctrl & CTRL_RUN;
    bool searched = running && now - started >= lock_after / 2;
    if (lor()) s |= STATUS_LOR;
    if (searched) s |= STATUS_CAL_DONE;
    if (searched && fail_search) s |= STATUS_CAL_FAIL;
    if (running && !fail_search && !lor() && now - started >= lock_after) s |= STATUS_LOCKED | STATUS_SEL_VCO;
    return s;
  }

  void tick() {
    ++now;
    if (lor()) {
      events |= EVENT_LOR;
      started = now;
    }
  }
};

}  // namespace

int main() {
  std::printf("akerin driver host test\n");

  // pack the pump codes
  PumpCodes pump;
  for (unsigned b = 0; b < BANDS; ++b) pump.code[b] = uint8_t((b + 1) & 7);
  expect("pump word bands 0..3", Pll::pump_word(pump, 0) == 0x4321);
  expect("pump word bands 4..7", Pll::pump_word(pump, 4) == 0x0765);

  // decode the status fields
  Status s = decode_status(STATUS_LOCKED | STATUS_SEL_VCO | (5u << STATUS_BAND_SHIFT) | (9u << STATUS_STATE_SHIFT));
  expect("status locked, band 5, state 9", s.locked && s.sel_vco && !s.lol && s.band == 5 && s.state == 9);
  s = decode_status(STATUS_LOR | STATUS_CAL_FAIL);
  expect("status lor and cal_fail only", s.lor && s.cal_fail && !s.locked && !s.cal_done && s.band == 0);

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
    Outcome o = pll.power_up(12);
    bool order = dev.writes.size() >= 5 && dev.writes[0].first == REG_CTRL && !(dev.writes[0].second & CTRL_RUN) &&
                 dev.writes[1] == std::make_pair(uint8_t(REG_RATIO), uint16_t(12)) &&
                 dev.writes.back() == std::make_pair(uint8_t(REG_CTRL), uint16_t(CTRL_RUN | CTRL_AUTO_CAL));
    expect("power-up at 12 locks", o == Outcome::locked && dev.ratio == 12);
    expect("power-up writes stop, ratio, ..., run", order);
    expect("power-up refuses 11 and 17", pll.power_up(11) == Outcome::refused && pll.power_up(17) == Outcome::refused);
  }

  // a search that fails, a lock that never comes
  {
    Device dev;
    dev.fail_search = true;
    Pll pll(dev);
    expect("cal_fail reported", pll.wait_lock() == Outcome::cal_fail);
  }
  {
    Device dev;
    dev.lock_after = 100000;
    Pll pll(dev, Timing{8, 500, 500});
    expect("timeout without lock", pll.wait_lock() == Outcome::timeout && dev.now >= 500 && dev.now < 520);
  }

  // loss of reference while locked, then recovery
  {
    Device dev;
    Pll pll(dev);
    pll.wait_lock();
    dev.lor_from = dev.now + 20;
    dev.lor_to = dev.now + 220;
    dev.wait_ref_cycles(40);
    uint16_t events = pll.take_events();
    expect("lor seen in events", events & EVENT_LOR);
    expect("recovery re-locks", pll.recover(events) == Outcome::locked && dev.now > dev.lor_to);
  }

  // ratio change
  {
    Device dev;
    Pll pll(dev);
    pll.wait_lock();
    expect("ratio change to 13", pll.change_ratio(13) == Outcome::locked && dev.ratio == 13);
    expect("ratio change refuses 20", pll.change_ratio(20) == Outcome::refused && dev.ratio == 13);
  }

  // a new search, also from a stopped PLL
  {
    Device dev;
    Pll pll(dev);
    pll.wait_lock();
    unsigned long before = dev.now;
    expect("research re-locks", pll.research() == Outcome::locked && dev.started > before);
    pll.stop();
    expect("research runs a stopped PLL", pll.research() == Outcome::locked && (dev.ctrl & CTRL_RUN));
  }

  std::printf("%u passed, %u failed\n", passed, failed);
  return failed ? 1 : 0;
}
