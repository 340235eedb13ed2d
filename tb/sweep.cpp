#include "sweep.h"

#include <algorithm>

namespace bench {

namespace {

constexpr int kSettleBits = 64;
constexpr int kCompareBits = 2 * 127;

std::vector<std::uint8_t> prbs7(int count) {
    std::vector<std::uint8_t> bits;
    unsigned state = 0x7f;
    for (int n = 0; n < count; ++n) {
        const unsigned bit = ((state >> 6) ^ (state >> 5)) & 1;
        state = ((state << 1) | bit) & 0x7f;
        bits.push_back(static_cast<std::uint8_t>(bit));
    }
    return bits;
}

long order_errors(const std::vector<std::uint8_t>& bits, int order, int tap) {
    if (bits.size() <= static_cast<std::size_t>(order)) return -1;
    long errors = 0;
    for (std::size_t n = order; n < bits.size(); ++n)
        if (bits[n] != (bits[n - order] ^ bits[n - tap])) ++errors;
    return errors;
}

}  // namespace

std::vector<int> window_widths(const lugvane::Params& params, std::uint64_t mismatch_seed,
                               const lugvane::LaneCodes& trained) {
    const auto pattern = prbs7(kSettleBits + kCompareBits + lugvane::kLatencyBits + 2);
    std::vector<int> widths;
    for (int post = 0; post < lugvane::kPostCodes; ++post) {
        lugvane::Lane lane(params, mismatch_seed, 1, false);
        int best = 0, run = 0, run_shift = 2;
        for (int deskew = 0; deskew < lugvane::kDeskewCodes; ++deskew) {
            lugvane::LaneCodes codes = trained;
            codes.post = post;
            codes.deskew = deskew;
            lane.set_codes(codes);

            // decisions[n] belongs to pattern[n]
            std::vector<int> decisions;
            for (std::size_t n = 0; n < pattern.size(); ++n) {
                const int decision = lane.step(pattern[n]);
                if (n >= static_cast<std::size_t>(lugvane::kLatencyBits)) decisions.push_back(decision);
            }
            int shift_found = 2;
            for (int shift = -1; shift <= 1 && shift_found == 2; ++shift) {
                bool clean = true;
                for (int n = kSettleBits; n < kSettleBits + kCompareBits && clean; ++n)
                    clean = decisions[n] == pattern[n + shift];
                if (clean) shift_found = shift;
            }
            if (shift_found == 2) {
                run = 0;
            } else {
                run = shift_found == run_shift ? run + 1 : 1;
            }
            run_shift = shift_found;
            best = std::max(best, run);
        }
        widths.push_back(best);
    }
    return widths;
}

long prbs7_order_errors(const std::vector<std::uint8_t>& bits) { return order_errors(bits, 7, 6); }

long prbs15_order_errors(const std::vector<std::uint8_t>& bits) { return order_errors(bits, 15, 14); }

}  // namespace bench
