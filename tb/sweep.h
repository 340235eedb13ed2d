// Model sweeps and pattern checks that the cases compare the controller against
#pragma once

#include <cstdint>
#include <vector>

#include "lane_model.h"

namespace bench {

// Longest run of deskew codes that pass PRBS7 without noise, at each post code, with the
// other codes as trained. A code passes when every decision matches the bits sent one UI
// early, on time or one UI late, and a run keeps one of these alignments.
std::vector<int> window_widths(const lugvane::Params& params, std::uint64_t mismatch_seed,
                               const lugvane::LaneCodes& trained);

// bits that break x^7 + x^6 + 1 (or x^15 + x^14 + 1) after the first 7 (15)
long prbs7_order_errors(const std::vector<std::uint8_t>& bits);
long prbs15_order_errors(const std::vector<std::uint8_t>& bits);

}  // namespace bench
