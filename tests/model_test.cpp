// Checks of the lane model's step(), hooks and codes, one named check a run
#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "lane_model.h"

using lugvane::Lane;
using lugvane::LaneCodes;
using lugvane::Params;

namespace {

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

void expect(bool condition, const std::string& message) {
    if (!condition) throw Failure(message);
}

std::vector<int> prbs7(int count) {
    std::vector<int> bits;
    unsigned state = 0x7f;
    for (int i = 0; i < count; ++i) {
        const unsigned bit = ((state >> 6) ^ (state >> 5)) & 1;
        state = ((state << 1) | bit) & 0x7f;
        bits.push_back(static_cast<int>(bit));
    }
    return bits;
}

LaneCodes centred() {
    LaneCodes codes;
    codes.dcc = 16;
    codes.post = 2;
    codes.deskew = 16;
    codes.trim_rise = 32;
    codes.trim_fall = 32;
    return codes;
}

// decisions for bits, each compared with the bit sent kLatencyBits earlier
std::vector<int> errors_per_bit(Lane& lane, const std::vector<int>& bits) {
    std::vector<int> errors;
    std::vector<int> sent;
    for (int bit : bits) {
        sent.push_back(bit);
        const int decision = lane.step(bit);
        const long index = static_cast<long>(sent.size()) - 1 - lugvane::kLatencyBits;
        if (index >= 0) errors.push_back(decision != sent[index]);
    }
    return errors;
}

int count(const std::vector<int>& values, std::size_t from, std::size_t to) {
    int total = 0;
    for (std::size_t i = from; i < to && i < values.size(); ++i) total += values[i];
    return total;
}

using Check = std::function<void(const Params&)>;

const std::map<std::string, Check> kChecks = {
    // every decision is the bit sent exactly kLatencyBits before
    {"latency", [](const Params& params) {
         Lane lane(params, 0, 1, false);
         lane.set_codes(centred());
         const auto errors = errors_per_bit(lane, prbs7(600));
         expect(count(errors, 0, errors.size()) == 0,
                std::to_string(count(errors, 0, errors.size())) + " errors at centred codes");
     }},

    // an inverted or late pipeline counts about half its bits wrong
    {"latency_off_by_one", [](const Params& params) {
         Lane lane(params, 0, 1, false);
         lane.set_codes(centred());
         const auto bits = prbs7(600);
         int wrong = 0;
         std::vector<int> sent;
         for (int bit : bits) {
             sent.push_back(bit);
             const int decision = lane.step(bit);
             const long index = static_cast<long>(sent.size()) - 2 - lugvane::kLatencyBits;
             if (index >= 0) wrong += decision != sent[index];
         }
         expect(wrong > 200, "decisions also match the bit one earlier: " + std::to_string(wrong));
     }},

    {"detector_polarity", [](const Params& params) {
         Params flipped = params;
         flipped.det_polarity = -flipped.det_polarity;
         Lane lane(params, 0, 1, false), other(flipped, 0, 1, false);
         for (int code : {0, 31}) {
             LaneCodes codes = centred();
             codes.dcc = code;
             lane.set_codes(codes);
             other.set_codes(codes);
             const bool above = lane.duty_pct() > params.det_trip_pct;
             const int expected = params.det_polarity > 0 ? above : !above;
             expect(lane.detector() == expected, "detector at code " + std::to_string(code));
             expect(other.detector() == 1 - expected, "inverted detector at code " + std::to_string(code));
         }
         LaneCodes low = centred(), high = centred();
         low.dcc = 0;
         high.dcc = 31;
         lane.set_codes(low);
         const double low_duty = lane.duty_pct();
         lane.set_codes(high);
         expect(low_duty < params.det_trip_pct && lane.duty_pct() > params.det_trip_pct,
                "example table must straddle the trip duty");
     }},

    // with cal asserted a decision of 1 means a positive offset, and the offset rises with code
    {"cal_offset_sign", [](const Params& params) {
         Lane lane(params, 0, 1, false);
         LaneCodes codes = centred();
         codes.trim_rise = 63;
         codes.trim_fall = 0;
         lane.set_codes(codes);
         lane.set_cal(true);
         expect(lane.offset_mv(0) > 10 && lane.offset_mv(1) < -10, "trim ends give the wrong offset signs");
         int ones[2] = {0, 0};
         for (int i = 0; i < 200; ++i) {
             const int decision = lane.step(i % 3 == 0);
             if (i >= lugvane::kLatencyBits) ones[(i - lugvane::kLatencyBits) % 2] += decision;
         }
         expect(ones[0] == 98 && ones[1] == 0, "cal decisions: rising " + std::to_string(ones[0]) +
                                                   " of 98 ones, falling " + std::to_string(ones[1]) + " of 0");
     }},

    {"extra_offset", [](const Params& params) {
         Lane lane(params, 0, 1, false);
         lane.set_codes(centred());
         const double rise = lane.offset_mv(0), fall = lane.offset_mv(1);
         lane.set_extra_offset_mv(7, -3);
         expect(std::abs(lane.offset_mv(0) - rise - 7) < 1e-9 && std::abs(lane.offset_mv(1) - fall + 3) < 1e-9,
                "extra offset not added to the right slicer");
         lane.set_extra_offset_mv(500, 0);
         const auto errors = errors_per_bit(lane, prbs7(400));
         int even = 0, odd = 0;
         for (std::size_t i = 0; i < errors.size(); ++i) (i % 2 ? odd : even) += errors[i];
         expect(even > 50 && odd == 0, "500 mV on the rising slicer: " + std::to_string(even) + " even and " +
                                           std::to_string(odd) + " odd errors");
     }},

    {"stuck", [](const Params& params) {
         Lane lane(params, 0, 1, false);
         lane.set_codes(centred());
         lane.set_stuck(1);
         for (int i = 0; i < 100; ++i) {
             const int decision = lane.step(i % 2);
             if (i >= lugvane::kLatencyBits) expect(decision == 1, "stuck at 1 gave 0");
         }
         lane.set_stuck(-1);
         const auto errors = errors_per_bit(lane, prbs7(300));
         expect(count(errors, 0, errors.size()) == 0, "released lane still in error");
     }},

    {"deskew_later", [](const Params& params) {
         Lane lane(params, 0, 1, false);
         LaneCodes codes = centred();
         double previous = -1e9;
         for (int code = 0; code < 32; ++code) {
             codes.deskew = code;
             lane.set_codes(codes);
             expect(lane.sample_offset_ps() > previous, "sampling instant does not move later at code " +
                                                            std::to_string(code));
             previous = lane.sample_offset_ps();
         }
     }},

    // A carry (15 to 16) glitches the next 16 decisions only; 16 to 17 flips one bit and does not.
    {"glitch_at_carry", [](const Params& given) {
         // a glitch wider than the eye, so that it can't pass unseen
         Params params = given;
         params.dsk_glitch_ps = 100;
         const auto bits = prbs7(2000);
         for (int from : {15, 16}) {
             Lane lane(params, 0, 1, false);
             LaneCodes codes = centred();
             codes.deskew = from;
             lane.set_codes(codes);
             std::vector<int> head(bits.begin(), bits.begin() + 1000), tail(bits.begin() + 1000, bits.end());
             // the first write from the default code 32 is itself a carry
             expect(count(errors_per_bit(lane, head), 16, 1000) == 0, "errors before the write");
             codes.deskew = from + 1;
             lane.set_codes(codes);
             const auto errors = errors_per_bit(lane, tail);
             const int inside = count(errors, 0, 16 - lugvane::kLatencyBits);
             const int after = count(errors, 16 - lugvane::kLatencyBits, errors.size());
             // the first kLatencyBits decisions after a write carry no comparison here
             if (from == 15) {
                 expect(inside > 0, "no error from the glitch at the carry 15 to 16");
             } else {
                 expect(inside == 0, "errors after 16 to 17, which is no carry");
             }
             expect(after == 0, "errors after the glitch has passed: " + std::to_string(after));
         }
     }},

    {"mismatch", [](const Params& params) {
         Lane none(params, 0, 1, false), first(params, 7, 1, false), again(params, 7, 2, false);
         LaneCodes codes = centred();
         none.set_codes(codes);
         first.set_codes(codes);
         again.set_codes(codes);
         expect(first.offset_mv(0) == again.offset_mv(0) && first.offset_mv(1) == again.offset_mv(1),
                "one mismatch seed gave two offsets");
         expect(first.offset_mv(0) != none.offset_mv(0), "seed 7 drew no mismatch");
         double sum = 0, squares = 0;
         const int seeds = 400;
         for (int seed = 1; seed <= seeds; ++seed) {
             Lane lane(params, seed, 1, false);
             lane.set_codes(codes);
             const double shift = lane.offset_mv(0) - none.offset_mv(0);
             sum += shift;
             squares += shift * shift;
         }
         const double mean = sum / seeds;
         const double sigma = std::sqrt(squares / seeds - mean * mean);
         expect(std::abs(sigma / params.slicer_sigma_mv - 1) < 0.15 && std::abs(mean) < 0.2 * params.slicer_sigma_mv,
                "mismatch spread " + std::to_string(sigma) + " mV, mean " + std::to_string(mean));
     }},

    // inside the minimum input the decision is a seeded coin, outside it is sure
    {"min_input", [](const Params& params) {
         Params wide = params;
         wide.slicer_min_input_mv = 40;
         LaneCodes codes = centred();
         for (double extra : {0.0, 30.0}) {
             Lane lane(wide, 0, 1, false);
             lane.set_codes(codes);
             lane.set_cal(true);
             lane.set_extra_offset_mv(extra - lane.offset_mv(0), extra - lane.offset_mv(1));
             int ones = 0;
             for (int i = 0; i < 404; ++i) {
                 const int decision = lane.step(0);
                 if (i >= lugvane::kLatencyBits) ones += decision;
             }
             if (extra == 0) {
                 expect(ones > 150 && ones < 250, "zero input inside the zone gave " + std::to_string(ones) + " ones of 400");
             } else {
                 expect(ones == 400, "30 mV beyond the 20 mV half zone gave " + std::to_string(ones) + " ones of 400");
             }
         }
     }},

    // noise comes only with noisy, and a seed repeats its run
    {"noise_seeded", [](const Params& params) {
         Params loud = params;
         loud.noise_mv_rms = 5;
         auto run = [&](std::uint64_t seed, bool noisy) {
             Lane lane(loud, 0, seed, noisy);
             lane.set_codes(centred());
             lane.set_cal(true);
             lane.set_extra_offset_mv(2 - lane.offset_mv(0), 2 - lane.offset_mv(1));
             std::vector<int> decisions;
             for (int i = 0; i < 404; ++i) {
                 const int decision = lane.step(0);
                 if (i >= lugvane::kLatencyBits) decisions.push_back(decision);
             }
             return decisions;
         };
         auto ones = [](const std::vector<int>& decisions) { return count(decisions, 0, decisions.size()); };
         const auto quiet = run(3, false), first = run(3, true), again = run(3, true), other = run(4, true);
         expect(ones(quiet) == 400, "2 mV without noise gave " + std::to_string(ones(quiet)) + " ones of 400");
         expect(first == again, "one noise seed gave two runs");
         expect(first != other, "two noise seeds gave one run");
         // 2 mV against 5 mV rms gives a one 65.5% of the time
         expect(ones(first) > 230 && ones(first) < 295, "2 mV with 5 mV rms noise gave " + std::to_string(ones(first)) +
                                                            " ones of 400");
     }},

    {"codes_range", [](const Params& params) {
         Lane lane(params, 0, 1, false);
         lane.set_codes(centred());
         const LaneCodes before = lane.codes();
         for (int field = 0; field < 5; ++field) {
             for (int value : {-1, 64, 32, 8}) {
                 LaneCodes codes = centred();
                 int* target[] = {&codes.dcc, &codes.post, &codes.deskew, &codes.trim_rise, &codes.trim_fall};
                 const int limits[] = {lugvane::kDccCodes, lugvane::kPostCodes, lugvane::kDeskewCodes,
                                       lugvane::kTrimCodes, lugvane::kTrimCodes};
                 *target[field] = value;
                 bool thrown = false;
                 try {
                     lane.set_codes(codes);
                 } catch (const std::out_of_range&) {
                     thrown = true;
                 }
                 const bool valid = value >= 0 && value < limits[field];
                 expect(thrown != valid, "code " + std::to_string(value) + " of field " + std::to_string(field));
                 if (!valid) expect(lane.codes().deskew == before.deskew && lane.codes().dcc == before.dcc,
                                    "a refused write changed the codes");
                 lane.set_codes(centred());
             }
         }
     }},

    // the estimate floors at -40 for an open eye and reads about a half with a huge offset
    {"ber_estimate", [](const Params& params) {
         Lane lane(params, 0, 1, false);
         lane.set_codes(centred());
         const auto pattern = prbs7(127);
         const double open = lane.ber_log10(pattern);
         expect(open <= -12, "centred eye estimates " + std::to_string(open));
         lane.set_extra_offset_mv(1000, 1000);
         const double shut = lane.ber_log10(pattern);
         expect(std::abs(shut - std::log10(63.0 / 127)) < 0.02, "1 V offset estimates " + std::to_string(shut));
         lane.set_extra_offset_mv(0, 0);
         LaneCodes codes = centred();
         codes.deskew = 0;
         lane.set_codes(codes);
         const double late = lane.ber_log10(pattern);
         expect(late > -3, "deskew code 0 estimates " + std::to_string(late));
     }},
};

}  // namespace

int main(int argc, char** argv) {
    if (argc != 3) {
        std::fprintf(stderr, "usage: model_test CHECK PARAMS\nchecks:");
        for (const auto& check : kChecks) std::fprintf(stderr, " %s", check.first.c_str());
        std::fprintf(stderr, "\n");
        return 2;
    }
    const auto check = kChecks.find(argv[1]);
    if (check == kChecks.end()) {
        std::fprintf(stderr, "model_test: no check '%s'\n", argv[1]);
        return 2;
    }
    try {
        check->second(lugvane::read_params(argv[2]));
    } catch (const Failure& failure) {
        std::fprintf(stderr, "%s: %s\n", argv[1], failure.what());
        return 1;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "%s: %s\n", argv[1], error.what());
        return 1;
    }
    std::printf("%s passed\n", argv[1]);
    return 0;
}
