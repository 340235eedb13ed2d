// Register map of ctrl_regs as the bench uses it
#pragma once

#include <cstdint>

#include "link.h"

namespace bench {

namespace address {
constexpr int kControl = 0x01;
constexpr int kStatus = 0x02;
constexpr int kFlags = 0x03;
constexpr int kTxWord = 0x05;
constexpr int kTiming = 0x07;
constexpr int kRxCodes = 0x20;   // + lane
constexpr int kErrors = 0x30;    // + lane
constexpr int kWindow = 0x40;    // + lane
}  // namespace address

namespace control {
constexpr std::uint32_t kRestart = 1u << 0;
constexpr std::uint32_t kPrbs15 = 1u << 1;
constexpr std::uint32_t kDutyStepsUp = 1u << 2;
constexpr std::uint32_t kPatternMask = 0xf0;
constexpr std::uint32_t kForceWord = 0x80 | 4 << 4;
}  // namespace control

// PRBS15 from the next bring-up on, with the other control bits kept
inline void restart_with_prbs15(Link& link) {
    const std::uint32_t value = link.read_register(address::kControl);
    link.write_register(address::kControl, value | control::kPrbs15 | control::kRestart);
}

// every lane sends tx_word from now on, in place of its pattern
inline void send_word(Link& link, std::uint32_t word) {
    link.write_register(address::kTxWord, word);
    const std::uint32_t value = link.read_register(address::kControl) & ~control::kPatternMask;
    link.write_register(address::kControl, value | control::kForceWord);
}

inline int overflow_flags(Link& link) { return link.read_register(address::kFlags) & 0xff; }
inline int underflow_flags(Link& link) { return (link.read_register(address::kFlags) >> 8) & 0xff; }

// det = 1 steps the corrector code up when set, down when clear
inline void set_duty_direction(Link& link, bool steps_up) {
    const std::uint32_t value = link.read_register(address::kControl) & ~control::kDutyStepsUp;
    link.write_register(address::kControl, value | (steps_up ? control::kDutyStepsUp : 0));
}

// sequencer step: 2 duty loops, 3 receive clock check, 8 link up, 9 failed
inline int sequencer_step(Link& link) { return (link.read_register(address::kStatus) >> 4) & 15; }
inline int status_step(std::uint32_t status) { return (status >> 4) & 15; }

inline void clear_error_counts(Link& link) {
    for (int lane = 0; lane < kLanes; ++lane) link.write_register(address::kErrors + lane, 0);
}

inline long error_count(Link& link, int lane) { return link.read_register(address::kErrors + lane); }

inline int slip(Link& link, int lane) { return (link.read_register(address::kRxCodes + lane) >> 24) & 31; }

inline int window_width(Link& link, int lane) { return link.read_register(address::kWindow + lane) & 127; }

// ignore, dwell and averaging lengths in words, corrector settling in cycles
inline void set_timing(Link& link, int ignore_words, int dwell_words, int average_words, int settle_cycles) {
    link.write_register(address::kTiming, static_cast<std::uint32_t>(ignore_words | dwell_words << 8 |
                                                                      average_words << 16 | settle_cycles << 24));
}

}  // namespace bench
