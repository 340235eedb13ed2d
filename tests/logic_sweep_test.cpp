// Known answers for the logic bench's pattern checks and model sweeps
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <exception>
#include <string>
#include <vector>

#include "lane_model.h"
#include "sweep.h"

namespace {

int failures = 0;

void expect(bool condition, const std::string& what) {
    std::printf("%s %s\n", condition ? "pass" : "FAIL", what.c_str());
    if (!condition) ++failures;
}

std::vector<std::uint8_t> prbs(int order, int tap, int count) {
    std::vector<std::uint8_t> bits(order, 1);
    while (static_cast<int>(bits.size()) < count)
        bits.push_back(bits[bits.size() - order] ^ bits[bits.size() - tap]);
    return bits;
}

std::vector<std::uint8_t> repeated_word(std::uint32_t word, int rotation, int count) {
    std::vector<std::uint8_t> bits;
    for (int n = 0; n < count; ++n) bits.push_back((word >> ((n + rotation) % 32)) & 1);
    return bits;
}

const bench::PassingRun* run_with(const std::vector<bench::PassingRun>& runs, int code) {
    for (const auto& run : runs)
        if (code >= run.first && code <= run.last) return &run;
    return nullptr;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: logic_sweep_test PARAMS\n");
        return 2;
    }

    // PRBS recurrences
    const auto prbs7 = prbs(7, 6, 400);
    const auto prbs15 = prbs(15, 14, 400);
    expect(bench::prbs7_order_errors(prbs7) == 0, "PRBS7 follows its recurrence");
    expect(bench::prbs15_order_errors(prbs15) == 0, "PRBS15 follows its recurrence");
    expect(bench::prbs7_order_errors(prbs15) > 50, "PRBS15 breaks the PRBS7 recurrence");

    auto swapped = prbs7;
    std::size_t first = 200;
    while (swapped[first] == swapped[first + 1]) ++first;
    std::swap(swapped[first], swapped[first + 1]);
    expect(bench::prbs7_order_errors(swapped) > 0, "two swapped bits are caught");
    std::vector<std::uint8_t> reversed(prbs7.rbegin(), prbs7.rend());
    expect(bench::prbs7_order_errors(reversed) > 50, "PRBS7 sent last bit first is caught");
    expect(bench::prbs7_order_errors({1, 0, 1}) < 0, "too few bits give no answer");

    // place in the PRBS7 sequence that a generator sends from its seed
    const auto after_seed = bench::prbs7_after_seed(0x7fff, 400);
    expect(std::equal(after_seed.begin(), after_seed.begin() + 32, prbs7.begin() + 7),
           "a seed of all ones continues seven ones");
    const std::vector<std::uint8_t> later(after_seed.begin() + 37 + 127, after_seed.end());
    expect(bench::prbs7_phase(later, 0x7fff) == 37, "bits 37 places on, a period later, are found at 37");
    const unsigned other_seed = 0x7fff - 1021;
    const auto other = bench::prbs7_after_seed(other_seed, 300);
    expect(bench::prbs7_phase(std::vector<std::uint8_t>(other.begin() + 5, other.end()), other_seed) == 5,
           "another seed's bits are found at their own place");
    auto broken = later;
    broken[150] ^= 1;
    expect(bench::prbs7_phase(broken, 0x7fff) < 0, "one flipped bit is caught");

    // fixed word, bit 0 first
    const std::uint32_t word = 0x0000'0f35;
    expect(bench::word_rotation(repeated_word(word, 0, 96), word) == 0, "word at rotation 0");
    expect(bench::word_rotation(repeated_word(word, 13, 96), word) == 13, "word at rotation 13");
    std::uint32_t mirrored = 0;
    for (int bit = 0; bit < 32; ++bit) mirrored |= ((word >> bit) & 1u) << (31 - bit);
    expect(bench::word_rotation(repeated_word(mirrored, 0, 96), word) < 0, "word sent bit 31 first is caught");
    expect(bench::word_rotation(repeated_word(word, 0, 40), word) < 0, "too few bits give no answer");

    // deskew runs on the model: the code nearest the eye centre passes on its own bit, and
    // a table one UI later moves that code to the next bit
    lugvane::Params params;
    try {
        params = lugvane::read_params(argv[1]);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic_sweep_test: %s\n", error.what());
        return 2;
    }
    lugvane::Lane probe(params, 0, 1, false);
    int centre = 0;
    double nearest = 1e9;
    for (int code = 0; code < lugvane::kDeskewCodes; ++code) {
        lugvane::LaneCodes codes;
        codes.deskew = code;
        probe.set_codes(codes);
        if (std::abs(probe.sample_offset_ps()) < nearest) {
            nearest = std::abs(probe.sample_offset_ps());
            centre = code;
        }
    }
    const lugvane::LaneCodes codes;
    const auto runs = bench::passing_runs(params, 0, codes);
    const auto* own = run_with(runs, centre);
    expect(own && own->shift == 0, "code " + std::to_string(centre) + " passes on its own bit");
    const double step_ps = (params.dsk_delay_ps.back() - params.dsk_delay_ps.front()) /
                           (params.dsk_codes.back() - params.dsk_codes.front());
    const int eye_codes = own ? own->width() : 0;
    expect(eye_codes * step_ps > 0.5 * lugvane::kUi * 1e12 && eye_codes * step_ps < lugvane::kUi * 1e12,
           "own window " + std::to_string(eye_codes) + " codes, between half a UI and one UI");

    lugvane::Params late = params;
    for (double& delay : late.dsk_delay_ps) delay += lugvane::kUi * 1e12;
    const auto* next = run_with(bench::passing_runs(late, 0, codes), centre);
    expect(next && next->shift == 1, "one UI later the same code passes on the next bit");

    const auto widths = bench::window_widths(params, 0, codes);
    expect(widths.size() == lugvane::kPostCodes, "one width a post code");

    std::printf("failures = %d\n", failures);
    return failures == 0 ? 0 : 1;
}
