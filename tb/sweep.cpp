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

std::vector<PassingRun> passing_runs(const lugvane::Params& params, std::uint64_t mismatch_seed,
                                     const lugvane::LaneCodes& codes) {
    const auto pattern = prbs7(kSettleBits + kCompareBits + lugvane::kLatencyBits + 2);
    lugvane::Lane lane(params, mismatch_seed, 1, false);
    std::vector<PassingRun> runs;
    for (int deskew = 0; deskew < lugvane::kDeskewCodes; ++deskew) {
        lugvane::LaneCodes swept = codes;
        swept.deskew = deskew;
        lane.set_codes(swept);

        // decisions[n] belongs to pattern[n]
        std::vector<int> decisions;
        for (std::size_t n = 0; n < pattern.size(); ++n) {
            const int decision = lane.step(pattern[n]);
            if (n >= static_cast<std::size_t>(lugvane::kLatencyBits)) decisions.push_back(decision);
        }
        for (int shift = -1; shift <= 1; ++shift) {
            bool clean = true;
            for (int n = kSettleBits; n < kSettleBits + kCompareBits && clean; ++n)
                clean = decisions[n] == pattern[n + shift];
            if (!clean) continue;
            if (!runs.empty() && runs.back().last == deskew - 1 && runs.back().shift == shift)
                runs.back().last = deskew;
            else
                runs.push_back({deskew, deskew, shift});
            break;
        }
    }
    return runs;
}

std::vector<int> window_widths(const lugvane::Params& params, std::uint64_t mismatch_seed,
                               const lugvane::LaneCodes& trained) {
    std::vector<int> widths;
    for (int post = 0; post < lugvane::kPostCodes; ++post) {
        lugvane::LaneCodes codes = trained;
        codes.post = post;
        int widest = 0;
        for (const auto& run : passing_runs(params, mismatch_seed, codes)) widest = std::max(widest, run.width());
        widths.push_back(widest);
    }
    return widths;
}

long prbs7_order_errors(const std::vector<std::uint8_t>& bits) { return order_errors(bits, 7, 6); }

long prbs15_order_errors(const std::vector<std::uint8_t>& bits) { return order_errors(bits, 15, 14); }

std::vector<std::uint8_t> prbs7_after_seed(unsigned seed, int count) {
    std::vector<std::uint8_t> bits;
    for (int n = 0; n < 15; ++n) bits.push_back((seed >> n) & 1);
    for (int n = 15; n < 15 + count; ++n) bits.push_back(bits[n - 7] ^ bits[n - 6]);
    return std::vector<std::uint8_t>(bits.begin() + 15, bits.end());
}

int prbs7_phase(const std::vector<std::uint8_t>& bits, unsigned seed) {
    const auto sequence = prbs7_after_seed(seed, 127 + static_cast<int>(bits.size()));
    for (int phase = 0; phase < 127; ++phase)
        if (std::equal(bits.begin(), bits.end(), sequence.begin() + phase)) return phase;
    return -1;
}

int word_rotation(const std::vector<std::uint8_t>& bits, std::uint32_t word) {
    if (bits.size() < 64) return -1;
    for (int rotation = 0; rotation < 32; ++rotation) {
        bool match = true;
        for (std::size_t n = 0; n < bits.size() && match; ++n)
            match = bits[n] == ((word >> ((n + rotation) % 32)) & 1);
        if (match) return rotation;
    }
    return -1;
}

}  // namespace bench
