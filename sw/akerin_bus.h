// Akerin register access
#pragma once

#include <cstdint>

namespace akerin {

// The calls a port must supply. The register bus is synchronous to the reference: an access completes
// on reference edges, so it can't complete while the reference is missing. The host's own timer runs
// whether the reference does or not, and every wait and time-out of the driver is counted on it.
class Bus {
 public:
  virtual ~Bus() = default;

  // One register access. It returns false when it has not completed within timeout_ns of the host
  // timer; a write given up that way may still take effect when the reference returns.
  virtual bool read16(uint8_t addr, uint16_t& value, uint32_t timeout_ns) = 0;
  virtual bool write16(uint8_t addr, uint16_t value, uint32_t timeout_ns) = 0;

  // host timer
  virtual uint64_t now_ns() = 0;
  virtual void wait_ns(uint32_t ns) = 0;

  // The lor pin, where the port wires it to a host input.
  virtual bool lor_pin_wired() const { return false; }
  virtual bool lor_pin() { return false; }
};

}  // namespace akerin
