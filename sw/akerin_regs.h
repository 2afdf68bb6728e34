// Akerin register map
#pragma once

#include <cstdint>

namespace akerin {

// addresses
enum Reg : uint8_t {
  REG_CTRL = 0x0,
  REG_RATIO = 0x1,
  REG_BAND = 0x2,
  REG_ICP_LO = 0x3,
  REG_ICP_HI = 0x4,
  REG_STATUS = 0x5,
  REG_EVENTS = 0x6,
  REG_ID = 0x7,
};

// CTRL fields
constexpr uint16_t CTRL_RUN = 1u << 0;
constexpr uint16_t CTRL_AUTO_CAL = 1u << 1;
constexpr uint16_t CTRL_RESEARCH = 1u << 2;

// STATUS fields
constexpr uint16_t STATUS_LOCKED = 1u << 0;
constexpr uint16_t STATUS_LOL = 1u << 1;
constexpr uint16_t STATUS_LOR = 1u << 2;
constexpr uint16_t STATUS_CAL_FAIL = 1u << 3;
constexpr uint16_t STATUS_CAL_DONE = 1u << 4;
constexpr uint16_t STATUS_SEL_VCO = 1u << 5;
constexpr unsigned STATUS_BAND_SHIFT = 6;
constexpr unsigned STATUS_STATE_SHIFT = 9;
constexpr uint16_t STATUS_STATE_MASK = 0xFu << STATUS_STATE_SHIFT;
constexpr uint16_t STATUS_UNSTABLE = 1u << 13;
constexpr uint16_t STATUS_ACQ_TIMEOUT = 1u << 14;

// sequencer states, STATUS[12:9]
constexpr unsigned STATE_OFF = 0;
constexpr unsigned STATE_SEARCH = 1;
constexpr unsigned STATE_WAIT = 2;
constexpr unsigned STATE_ACQUIRE = 3;
constexpr unsigned STATE_LOCKED = 4;
constexpr unsigned STATE_FAIL = 5;
constexpr unsigned STATE_LOR = 6;
constexpr unsigned STATE_STOP = 7;   // output on the reference, ring still running until it stops

// EVENTS fields, sticky, write 1 to clear
constexpr uint16_t EVENT_LOL = 1u << 0;
constexpr uint16_t EVENT_LOR = 1u << 1;
constexpr uint16_t EVENT_CAL_FAIL = 1u << 2;
constexpr uint16_t EVENT_LOCK = 1u << 3;
constexpr uint16_t EVENT_UNSTABLE = 1u << 4;
constexpr uint16_t EVENT_ACQ_TIMEOUT = 1u << 5;
constexpr uint16_t EVENT_ALL = 0x3F;

// Not a register bit: take_events() adds it when the bus did not answer or the lor pin is high.
constexpr uint16_t NO_REFERENCE = 1u << 15;

// reset values and limits
constexpr uint16_t CTRL_RESET = CTRL_RUN | CTRL_AUTO_CAL;
constexpr uint16_t RATIO_RESET = 16;
constexpr uint16_t ICP_RESET = 0x3333;
constexpr uint16_t ID_VALUE = 0xA4E1;
constexpr unsigned RATIO_MIN = 12;
constexpr unsigned RATIO_MAX = 16;
constexpr unsigned BANDS = 8;
constexpr unsigned PUMP_MIN = 2;   // the logic holds every pump code to 2..5
constexpr unsigned PUMP_MAX = 5;

// reference clock
constexpr double REF_HZ = 312.5e6;

}  // namespace akerin
