// Akerin driver stepped by the cosim bus master

#include <pthread.h>
#include <signal.h>

#include <condition_variable>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <mutex>
#include <string>
#include <thread>

#include "akerin_bus.h"
#include "akerin_scenarios.h"

namespace {

// op word handed to the bus master
constexpr uint32_t OP_WE = 1u << 20;
constexpr uint32_t OP_DONE = 1u << 24;
constexpr uint32_t OP_PASS = 1u << 25;

unsigned env_unsigned(const char* name, unsigned fallback) {
  const char* text = std::getenv(name);
  return text && *text ? unsigned(std::strtoul(text, nullptr, 0)) : fallback;
}

// The driver runs on its own thread but never alongside the simulator: each bus cycle hands
// control over and waits for it to come back, so the run is as deterministic as a coroutine.
class SteppedBus : public akerin::Bus, public akerin::CycleCounter {
 public:
  uint32_t cycle(uint16_t rdata) {
    std::unique_lock<std::mutex> lock(mutex_);
    if (finished_) return done_word_;
    rdata_ = rdata;
    driver_turn_ = true;
    turn_.notify_all();
    turn_.wait(lock, [this] { return !driver_turn_; });
    ++cycles_;
    return finished_ ? done_word_ : op_;
  }

  void start(const std::string& scenario, const akerin::ScenarioArgs& args, std::FILE* log) {
    std::thread([this, scenario, args, log] {
      // block the signals the simulator handles with longjmp
      sigset_t set;
      sigfillset(&set);
      pthread_sigmask(SIG_BLOCK, &set, nullptr);
      {
        std::unique_lock<std::mutex> lock(mutex_);
        turn_.wait(lock, [this] { return driver_turn_; });
      }
      bool pass = akerin::run_scenario(scenario, args, *this, *this, log);
      std::unique_lock<std::mutex> lock(mutex_);
      done_word_ = OP_DONE | (pass ? OP_PASS : 0);
      finished_ = true;
      driver_turn_ = false;
      turn_.notify_all();
    }).detach();
  }

  uint16_t read16(uint8_t addr) override { return hand_over(uint32_t(addr & 0xF) << 16); }

  void write16(uint8_t addr, uint16_t value) override {
    hand_over(OP_WE | uint32_t(addr & 0xF) << 16 | value);
  }

  void wait_ref_cycles(unsigned cycles) override {
    for (unsigned k = 0; k < cycles; ++k) hand_over(0);
  }

  unsigned long cycles() const override { return cycles_; }

 private:
  // Presents one bus cycle and returns the read data at its closing edge.
  uint16_t hand_over(uint32_t op) {
    std::unique_lock<std::mutex> lock(mutex_);
    op_ = op;
    driver_turn_ = false;
    turn_.notify_all();
    turn_.wait(lock, [this] { return driver_turn_; });
    return rdata_;
  }

  std::mutex mutex_;
  std::condition_variable turn_;
  bool driver_turn_ = false;
  bool finished_ = false;
  uint32_t op_ = 0;
  uint32_t done_word_ = OP_DONE;
  uint16_t rdata_ = 0;
  unsigned long cycles_ = 0;
};

// Never destroyed: the simulator unloads the library with the driver thread still parked.
SteppedBus* bus = nullptr;

SteppedBus* start_driver() {
  const char* name = std::getenv("AKERIN_SW_SCENARIO");
  const char* path = std::getenv("AKERIN_SW_LOG");
  std::FILE* log = std::fopen(path && *path ? path : "akerin_sw.log", "w");
  if (!log) log = stdout;
  akerin::ScenarioArgs args;
  args.band = env_unsigned("AKERIN_SW_BAND", args.band);
  args.ratio = env_unsigned("AKERIN_SW_RATIO", args.ratio);
  args.windows = env_unsigned("AKERIN_SW_WINDOWS", args.windows);
  auto* stepped = new SteppedBus;
  stepped->start(name ? name : "", args, log);
  return stepped;
}

}  // namespace

// One call per reference rising edge after reset: rdata of the cycle that ends, the next cycle's
// {done, pass, we, addr, wdata} back.
extern "C" int akerin_sw_cycle(int rdata) {
  if (!bus) bus = start_driver();
  return int(bus->cycle(uint16_t(rdata)));
}
