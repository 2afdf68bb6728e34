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

// host clock of the cosim decks, 100 MHz
constexpr uint64_t HOST_TICK_NS = 10;

unsigned env_unsigned(const char* name, unsigned fallback) {
  const char* text = std::getenv(name);
  return text && *text ? unsigned(std::strtoul(text, nullptr, 0)) : fallback;
}

// The driver runs on its own thread but never alongside the simulator, which hands it control only
// when what it waits for has come and then waits for it to wait again. A run therefore repeats
// exactly. Host ticks keep the timer and the lor pin going while the reference is stopped.
class SteppedBus : public akerin::Bus {
 public:
  // A reference rising edge: rdata as the edge samples it; returns the next cycle's op.
  uint32_t ref_edge(uint16_t rdata) {
    std::unique_lock<std::mutex> lock(mutex_);
    if (finished_) return done_word_;
    if (waiting_ == Waiting::access && presented_) {
      rdata_ = rdata;
      ok_ = true;
      resume(lock);
    }
    if (finished_) return done_word_;
    if (waiting_ == Waiting::access && !presented_) {
      presented_ = true;
      return op_;
    }
    return 0;
  }

  // A host clock rising edge.
  void host_tick(bool lor) {
    std::unique_lock<std::mutex> lock(mutex_);
    ++ticks_;
    lor_ = lor;
    if (finished_) return;
    uint64_t now = ticks_ * HOST_TICK_NS;
    if ((waiting_ == Waiting::timer || waiting_ == Waiting::access) && now >= deadline_ns_) {
      ok_ = false;
      resume(lock);
    }
  }

  uint32_t done_word() {
    std::unique_lock<std::mutex> lock(mutex_);
    return finished_ ? done_word_ : 0;
  }

  void start(const std::string& scenario, const akerin::ScenarioArgs& args, bool pin, std::FILE* log) {
    pin_wired_ = pin;
    std::thread([this, scenario, args, log] {
      // block the signals the simulator handles with longjmp
      sigset_t set;
      sigfillset(&set);
      pthread_sigmask(SIG_BLOCK, &set, nullptr);
      {
        std::unique_lock<std::mutex> lock(mutex_);
        turn_.wait(lock, [this] { return driver_turn_; });
      }
      bool pass = akerin::run_scenario(scenario, args, *this, log);
      std::unique_lock<std::mutex> lock(mutex_);
      done_word_ = OP_DONE | (pass ? OP_PASS : 0);
      finished_ = true;
      waiting_ = Waiting::none;
      driver_turn_ = false;
      turn_.notify_all();
    }).detach();
    std::unique_lock<std::mutex> lock(mutex_);
    resume(lock);
  }

  bool read16(uint8_t addr, uint16_t& value, uint32_t timeout_ns) override {
    bool ok = access(uint32_t(addr & 0xF) << 16, timeout_ns);
    value = ok ? rdata_ : 0;
    return ok;
  }

  bool write16(uint8_t addr, uint16_t value, uint32_t timeout_ns) override {
    return access(OP_WE | uint32_t(addr & 0xF) << 16 | value, timeout_ns);
  }

  uint64_t now_ns() override {
    std::unique_lock<std::mutex> lock(mutex_);
    return ticks_ * HOST_TICK_NS;
  }

  void wait_ns(uint32_t ns) override {
    std::unique_lock<std::mutex> lock(mutex_);
    deadline_ns_ = ticks_ * HOST_TICK_NS + ns;
    waiting_ = Waiting::timer;
    block(lock);
  }

  bool lor_pin_wired() const override { return pin_wired_; }

  bool lor_pin() override {
    std::unique_lock<std::mutex> lock(mutex_);
    return lor_;
  }

 private:
  enum class Waiting { none, access, timer };

  // Presents one bus cycle on the next reference edge; its data comes with the edge after.
  bool access(uint32_t op, uint32_t timeout_ns) {
    std::unique_lock<std::mutex> lock(mutex_);
    op_ = op;
    presented_ = false;
    deadline_ns_ = ticks_ * HOST_TICK_NS + timeout_ns;
    waiting_ = Waiting::access;
    block(lock);
    return ok_;
  }

  // simulator: let the driver run until it waits again
  void resume(std::unique_lock<std::mutex>& lock) {
    waiting_ = Waiting::none;
    driver_turn_ = true;
    turn_.notify_all();
    turn_.wait(lock, [this] { return !driver_turn_; });
  }

  // driver: hand control back until what it waits for has come
  void block(std::unique_lock<std::mutex>& lock) {
    driver_turn_ = false;
    turn_.notify_all();
    turn_.wait(lock, [this] { return driver_turn_; });
  }

  std::mutex mutex_;
  std::condition_variable turn_;
  bool driver_turn_ = false;
  bool finished_ = false;
  bool pin_wired_ = false;
  bool lor_ = false;
  bool presented_ = false;
  bool ok_ = false;
  Waiting waiting_ = Waiting::none;
  uint32_t op_ = 0;
  uint32_t done_word_ = OP_DONE;
  uint16_t rdata_ = 0;
  uint64_t ticks_ = 0;
  uint64_t deadline_ns_ = 0;
};

// Never destroyed: the simulator unloads the library with the driver thread still parked.
SteppedBus* bus = nullptr;

SteppedBus* driver() {
  if (bus) return bus;
  const char* name = std::getenv("AKERIN_SW_SCENARIO");
  const char* path = std::getenv("AKERIN_SW_LOG");
  std::FILE* log = std::fopen(path && *path ? path : "akerin_sw.log", "w");
  if (!log) log = stdout;
  akerin::ScenarioArgs args;
  args.band = env_unsigned("AKERIN_SW_BAND", args.band);
  args.ratio = env_unsigned("AKERIN_SW_RATIO", args.ratio);
  args.windows = env_unsigned("AKERIN_SW_WINDOWS", args.windows);
  bus = new SteppedBus;
  bus->start(name ? name : "", args, env_unsigned("AKERIN_SW_LOR_PIN", 0) != 0, log);
  return bus;
}

}  // namespace

// One call a reference rising edge after reset: rdata of the cycle that ends, the next cycle's
// {done, pass, we, addr, wdata} back.
extern "C" int akerin_sw_ref(int rdata) { return int(driver()->ref_edge(uint16_t(rdata))); }

// One call a host clock rising edge, with the lor pin; the driver's done and pass flags back.
extern "C" int akerin_sw_host(int lor) {
  SteppedBus* b = driver();
  b->host_tick(lor != 0);
  return int(b->done_word());
}
