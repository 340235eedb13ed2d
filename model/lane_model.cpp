// Driver, serialiser duty, receive clock and slicers of the lane model
#include "lane_model.h"

#include <algorithm>
#include <cmath>
#include <random>
#include <stdexcept>

#include "channel.h"

namespace lugvane {

namespace {

constexpr double kPi = 3.14159265358979323846;
constexpr double kReceivePathS = 2 * kUi;
constexpr int kGlitchBits = 16;
constexpr double kFloorLog10 = -40.0;

// linear between characterised codes, carried on along the end segments
double interpolate(const std::vector<double>& codes, const std::vector<double>& values, double code) {
    if (codes.size() == 1) return values[0];
    std::size_t upper = 1;
    while (upper + 1 < codes.size() && code > codes[upper]) ++upper;
    const double fraction = (code - codes[upper - 1]) / (codes[upper] - codes[upper - 1]);
    return values[upper - 1] + fraction * (values[upper] - values[upper - 1]);
}

// Seeded draws built only on mt19937_64, whose output the standard fixes, so a seed gives
// the same run with every library.
class Random {
public:
    explicit Random(std::uint64_t seed) : engine_(seed) {}

    double uniform() { return ((engine_() >> 11) + 0.5) * 0x1.0p-53; }

    double gaussian() {
        const double radius = std::sqrt(-2 * std::log(uniform()));
        return radius * std::cos(2 * kPi * uniform());
    }

private:
    std::mt19937_64 engine_;
};

double tail_probability(double x) { return 0.5 * std::erfc(x / std::sqrt(2.0)); }

void check_table(const std::vector<double>& codes, const std::vector<double>& values, const char* name) {
    if (codes.empty() || codes.size() != values.size())
        throw std::invalid_argument(std::string("lane model: table ") + name + " is empty or uneven");
    for (std::size_t i = 1; i < codes.size(); ++i)
        if (!(codes[i] > codes[i - 1]))
            throw std::invalid_argument(std::string("lane model: codes of ") + name + " must rise");
}

// Bits laid on the nominal UI grid. shift moves a bit's start edge, level is the driver
// current while it is sent, and before is the level ahead of the first bit kept.
struct BitRun {
    long first = 0;
    double before = 0;
    std::vector<double> level, shift;

    long end() const { return first + static_cast<long>(level.size()); }
};

}  // namespace

struct Lane::Impl {
    Params params;
    StepResponse response;
    double main_amps = 0, post_full_amps = 0;
    double clock_delay_s = 0;
    long history_bits = 0;

    LaneCodes codes;
    bool cal = false;
    double extra_mv[2] = {0, 0};
    int stuck = -1;
    double mismatch_mv[2] = {0, 0};

    bool noisy = false;
    Random noise, chance;
    int glitch_left = 0;

    BitRun sent;
    int last_bit = 0;

    Impl(const Params& given, std::uint64_t noise_seed, bool noisy_run)
        : params(given), response(given), noisy(noisy_run), noise(noise_seed),
          chance(noise_seed ^ 0x9e3779b97f4a7c15ull) {}

    double post_amps(int post) const { return post_full_amps * post / (kPostCodes - 1); }

    double level(int bit, int previous, int post) const {
        return main_amps * (2 * bit - 1) - post_amps(post) * (2 * previous - 1);
    }

    double duty() const { return interpolate(params.dcc_codes, params.dcc_duty_pct, codes.dcc) / 100; }

    // an odd bit starts late when the even bit before it is long
    double shift(long bit) const { return bit % 2 ? (2 * duty() - 1) * kUi : 0.0; }

    double sample_offset_s() const {
        return interpolate(params.dsk_codes, params.dsk_delay_ps, codes.deskew) * 1e-12 - kReceivePathS;
    }

    double offset_mv(int slicer) const {
        const int code = slicer == 0 ? codes.trim_rise : codes.trim_fall;
        return interpolate(params.trim_codes, params.trim_offset_mv, code) + mismatch_mv[slicer] + extra_mv[slicer];
    }

    // far-end voltage at time x after the nominal start of bit
    double voltage(const BitRun& run, long bit, double x) const {
        const long low = std::max(run.first, bit - history_bits);
        double previous = low == run.first ? run.before : run.level[low - run.first - 1];
        double total = previous * response.final_value();
        for (long n = low; n < run.end(); ++n) {
            const double since = (bit - n) * kUi + x - run.shift[n - run.first];
            if (since <= response.start_s()) break;
            const double now = run.level[n - run.first];
            if (now != previous) total += (now - previous) * response.at(since);
            previous = now;
        }
        return total;
    }

    BitRun lay_out(const std::vector<int>& bits, long repeats) const {
        BitRun run;
        run.before = level(0, 0, codes.post);
        int previous = 0;
        for (long r = 0; r < repeats; ++r) {
            for (int bit : bits) {
                if (bit != 0 && bit != 1) throw std::invalid_argument("lane model: a bit must be 0 or 1");
                run.shift.push_back(shift(run.end()));
                run.level.push_back(level(bit, previous, codes.post));
                previous = bit;
            }
        }
        return run;
    }

    // Delay of the forwarded clock through the identical clock lane: the rising crossing of
    // a settled 1010 pattern nearest to the step response's half-way point.
    double find_clock_delay() const {
        BitRun run;
        run.before = -1;
        const long count = 2 * history_bits + 8;
        for (long n = 0; n < count; ++n) {
            run.level.push_back(n % 2 ? -1.0 : 1.0);
            run.shift.push_back(0.0);
        }
        const long bit = 2 * history_bits;

        double half = response.start_s();
        while (response.at(half) < 0.5 * response.final_value()) half += 0.25e-12;

        double best = 0, best_distance = 1e9;
        const double step = 0.25e-12;
        for (double x = half - 2 * kUi; x < half + 2 * kUi; x += step) {
            const double low = voltage(run, bit, x), high = voltage(run, bit, x + step);
            if (low < 0 && high >= 0) {
                const double crossing = x - low / (high - low) * step;
                if (std::abs(crossing - half) < best_distance) {
                    best = crossing;
                    best_distance = std::abs(crossing - half);
                }
            }
        }
        if (best_distance > kUi) throw std::runtime_error("lane model: the clock pattern never crosses zero");
        return best;
    }
};

Lane::Lane(const Params& params, std::uint64_t mismatch_seed, std::uint64_t noise_seed, bool noisy) {
    check_table(params.dcc_codes, params.dcc_duty_pct, "dcc");
    check_table(params.dsk_codes, params.dsk_delay_ps, "dsk");
    check_table(params.trim_codes, params.trim_offset_mv, "trim");
    if (!(params.rscale > 0 && params.cscale > 0 && params.term_ohm > 0 && params.line_length_m > 0 &&
          params.line_permittivity > 0 && params.line_impedance_ohm > 0 && params.drv_edge_ps > 0))
        throw std::invalid_argument("lane model: scales, termination, line and edge must be positive");

    impl_ = std::make_shared<Impl>(params, noise_seed, noisy);
    Impl& lane = *impl_;

    // Tap currents from the settled swings at the driver pins, where the back termination
    // sits in parallel with the line and the far termination.
    const double termination = params.term_ohm * params.rscale;
    const double far_path = params.line_dc_resistance_ohm + termination;
    const double load = termination * far_path / (termination + far_path);
    lane.main_amps = params.drv_swing_post0_mv * 1e-3 / (4 * load);
    lane.post_full_amps = (params.drv_swing_post0_mv - params.drv_swing_post7_mv) * 1e-3 / (4 * load);

    lane.history_bits = static_cast<long>(std::ceil(lane.response.settle_s() / kUi)) + 3;
    lane.clock_delay_s = lane.find_clock_delay();

    if (mismatch_seed != 0) {
        Random draw(mismatch_seed);
        for (double& offset : lane.mismatch_mv) offset = draw.gaussian() * params.slicer_sigma_mv;
    }
    for (int code = 0; code < kDccCodes; ++code) {
        const double duty = interpolate(params.dcc_codes, params.dcc_duty_pct, code);
        if (!(duty > 0 && duty < 100))
            throw std::invalid_argument("lane model: duty table runs outside 0 to 100% within the code range");
    }
}

void Lane::set_codes(const LaneCodes& codes) {
    auto check = [](int code, int count, const char* name) {
        if (code < 0 || code >= count)
            throw std::out_of_range(std::string("lane model: ") + name + " code " + std::to_string(code) +
                                    " outside 0 to " + std::to_string(count - 1));
    };
    check(codes.dcc, kDccCodes, "dcc");
    check(codes.post, kPostCodes, "post");
    check(codes.deskew, kDeskewCodes, "deskew");
    check(codes.trim_rise, kTrimCodes, "trim_rise");
    check(codes.trim_fall, kTrimCodes, "trim_fall");

    // A binary deskew step that flips more than one bit passes through other codes on the way.
    const unsigned flipped = static_cast<unsigned>(codes.deskew ^ impl_->codes.deskew);
    if (flipped & (flipped - 1)) impl_->glitch_left = kGlitchBits;
    impl_->codes = codes;
}

const LaneCodes& Lane::codes() const { return impl_->codes; }

void Lane::set_cal(bool on) { impl_->cal = on; }

void Lane::set_extra_offset_mv(double rise, double fall) {
    impl_->extra_mv[0] = rise;
    impl_->extra_mv[1] = fall;
}

void Lane::set_stuck(int value) {
    if (value < -1 || value > 1) throw std::invalid_argument("lane model: stuck value must be -1, 0 or 1");
    impl_->stuck = value;
}

int Lane::step(int bit) {
    if (bit != 0 && bit != 1) throw std::invalid_argument("lane model: a bit must be 0 or 1");
    Impl& lane = *impl_;
    BitRun& sent = lane.sent;

    // send
    if (sent.level.empty() && sent.first == 0) sent.before = lane.level(0, 0, lane.codes.post);
    const long bit_index = sent.end();
    sent.shift.push_back(lane.shift(bit_index));
    sent.level.push_back(lane.level(bit, lane.last_bit, lane.codes.post));
    lane.last_bit = bit;

    // drop settled bits now and then, not every step
    const long keep = lane.history_bits + kLatencyBits + 4;
    if (static_cast<long>(sent.level.size()) > 8 * keep) {
        const long drop = static_cast<long>(sent.level.size()) - keep;
        sent.before = sent.level[drop - 1];
        sent.level.erase(sent.level.begin(), sent.level.begin() + drop);
        sent.shift.erase(sent.shift.begin(), sent.shift.begin() + drop);
        sent.first += drop;
    }

    // decide
    const long decided = bit_index - kLatencyBits;
    if (decided < 0) return 0;
    const int slicer = static_cast<int>(decided % 2);

    double instant = 0.5 * kUi + lane.clock_delay_s + lane.sample_offset_s();
    if (lane.glitch_left > 0) {
        instant += (2 * lane.chance.uniform() - 1) * lane.params.dsk_glitch_ps * 1e-12;
        --lane.glitch_left;
    }
    double noise_mv = 0;
    if (lane.noisy) {
        instant += lane.noise.gaussian() * lane.params.jitter_ps_rms * 1e-12;
        noise_mv = lane.noise.gaussian() * lane.params.noise_mv_rms;
    }

    const double input_mv = lane.cal ? 0.0 : lane.voltage(sent, decided, instant) * 1e3;
    const double total_mv = input_mv + lane.offset_mv(slicer) + noise_mv;
    const bool unsure = std::abs(total_mv) < lane.params.slicer_min_input_mv / 2;
    const int decision = unsure ? lane.chance.uniform() < 0.5 : total_mv > 0;
    return lane.stuck >= 0 ? lane.stuck : decision;
}

int Lane::detector() const {
    const bool above = duty_pct() > impl_->params.det_trip_pct;
    return impl_->params.det_polarity > 0 ? above : !above;
}

double Lane::duty_pct() const { return impl_->duty() * 100; }

double Lane::offset_mv(int slicer) const {
    if (slicer != 0 && slicer != 1) throw std::invalid_argument("lane model: slicer is 0 (rising) or 1 (falling)");
    return impl_->offset_mv(slicer);
}

double Lane::sample_offset_ps() const { return impl_->sample_offset_s() * 1e12; }

std::vector<double> Lane::waveform(const std::vector<int>& bits, double step_s) const {
    if (bits.empty()) throw std::invalid_argument("lane model: no bits for the waveform");
    if (!(step_s > 0)) throw std::invalid_argument("lane model: waveform step must be positive");
    const BitRun run = impl_->lay_out(bits, 1);

    const long count = static_cast<long>(std::floor(bits.size() * kUi / step_s * (1 + 1e-12)));
    std::vector<double> wave;
    wave.reserve(count);
    for (long k = 0; k < count; ++k) {
        const double time = k * step_s;
        const long bit = static_cast<long>(std::floor(time / kUi));
        wave.push_back(impl_->voltage(run, bit, time - bit * kUi));
    }
    return wave;
}

double Lane::ber_log10(const std::vector<int>& pattern) const {
    if (pattern.empty()) throw std::invalid_argument("lane model: empty pattern");
    const Impl& lane = *impl_;
    const Params& params = lane.params;
    const long length = static_cast<long>(pattern.size());

    // Repeat until the start has settled away. An odd length puts each bit on both slicers
    // in turn, so two periods are read.
    const long read = length % 2 ? 2 * length : length;
    const long lead = lane.history_bits + kLatencyBits + 2;
    const long repeats = (lead + read + length - 1) / length + 2;
    const BitRun run = lane.lay_out(pattern, repeats);
    const long first = (repeats - 1) * length - read;

    const double instant = 0.5 * kUi + lane.clock_delay_s + lane.sample_offset_s();
    const double half_zone = params.slicer_min_input_mv / 2;
    const double slope_step = 0.5e-12;

    double errors = 0;
    for (long bit = first; bit < first + read; ++bit) {
        const int sent = pattern[bit % length];
        const int slicer = static_cast<int>(bit % 2);
        if (lane.stuck >= 0) {
            errors += lane.stuck != sent;
            continue;
        }

        double input_mv = 0, slope_mv_per_ps = 0;
        if (!lane.cal) {
            input_mv = lane.voltage(run, bit, instant) * 1e3;
            const double later = lane.voltage(run, bit, instant + slope_step) * 1e3;
            const double earlier = lane.voltage(run, bit, instant - slope_step) * 1e3;
            slope_mv_per_ps = (later - earlier) / (2 * slope_step * 1e12);
        }

        // margin on the correct side, against noise and jitter as one Gaussian
        const double margin = (2 * sent - 1) * (input_mv + lane.offset_mv(slicer));
        const double sigma = std::hypot(params.noise_mv_rms, slope_mv_per_ps * params.jitter_ps_rms);
        if (sigma > 0) {
            errors += 0.5 * (tail_probability((margin + half_zone) / sigma) +
                             tail_probability((margin - half_zone) / sigma));
        } else {
            errors += margin > half_zone ? 0.0 : margin < -half_zone ? 1.0 : 0.5;
        }
    }

    const double ratio = errors / read;
    return ratio > 0 ? std::max(kFloorLog10, std::log10(ratio)) : kFloorLog10;
}

}  // namespace lugvane
