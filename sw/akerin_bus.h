// Akerin register access
#pragma once

#include <cstdint>

namespace akerin {

// The three calls a port must supply. Every access is one reference-clock bus cycle: a write takes
// effect on the rising edge that ends its cycle, and a read returns the register as it was then.
class Bus {
 public:
  virtual ~Bus() = default;
  virtual uint16_t read16(uint8_t addr) = 0;
  virtual void write16(uint8_t addr, uint16_t value) = 0;
  virtual void wait_ref_cycles(unsigned cycles) = 0;
};

}  // namespace akerin
