// Model sweeps and pattern checks that the cases compare the controller against
#pragma once

#include <cstdint>
#include <vector>

#include "lane_model.h"

namespace bench {

// A run of neighbouring deskew codes whose decisions all match the bits sent, shifted by
// shift UI (0 is the slicer's own bit, +1 the bit after it).
struct PassingRun {
    int first = 0;
    int last = 0;
    int shift = 0;
    int width() const { return last - first + 1; }
};

// Runs over every deskew code at the given codes' post tap, PRBS7 without noise.
std::vector<PassingRun> passing_runs(const lugvane::Params& params, std::uint64_t mismatch_seed,
                                     const lugvane::LaneCodes& codes);

// widest run at each post code, the other codes as given
std::vector<int> window_widths(const lugvane::Params& params, std::uint64_t mismatch_seed,
                               const lugvane::LaneCodes& trained);

// bits that break x^7 + x^6 + 1 (or x^15 + x^14 + 1) after the first 7 (15)
long prbs7_order_errors(const std::vector<std::uint8_t>& bits);
long prbs15_order_errors(const std::vector<std::uint8_t>& bits);

// What prbs_gen sends after reset in PRBS7 mode: the sequence that continues its 15-bit seed
// (oldest bit at bit 0), bit 0 of the first word first.
std::vector<std::uint8_t> prbs7_after_seed(unsigned seed, int count);

// Place p (0 to 126) in that sequence at which bits equal it bit for bit, or -1 if there is none.
int prbs7_phase(const std::vector<std::uint8_t>& bits, unsigned seed);

// Rotation r at which bits[n] is bit (n + r) mod 32 of word throughout, bit 0 sent first,
// or -1 if there is none.
int word_rotation(const std::vector<std::uint8_t>& bits, std::uint32_t word);

}  // namespace bench
