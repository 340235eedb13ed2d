// Lane model: driver, serialiser duty, channel, receive clock and slicers of one data lane
#pragma once

#include <cstdint>
#include <memory>
#include <string>
#include <vector>

namespace lugvane {

constexpr double kUi = 62.5e-12;
constexpr int kDccCodes = 32;
constexpr int kPostCodes = 8;
constexpr int kDeskewCodes = 64;
constexpr int kTrimCodes = 64;

// a decision comes back this many bits after its bit was sent, so that a sampling
// instant up to one UI late can still see the bit after its own
constexpr int kLatencyBits = 4;

// One corner's parameters, read from a file of "name = value [value ...]" lines.
// Lists hold a few characterised codes and are interpolated between them.
struct Params {
    std::string corner;
    double vdd_v = 0, rscale = 0, cscale = 0;

    // line, shared with the SPICE ladder
    double line_length_m = 0, line_permittivity = 0, line_loss_tangent = 0;
    double line_impedance_ohm = 0, line_dc_resistance_ohm = 0, line_skin_ohm_rootghz = 0;
    double pad_cap_f = 0, term_ohm = 0;

    // driver, settled differential peak-to-peak swing at its pins on the channel
    double drv_swing_post0_mv = 0, drv_swing_post7_mv = 0, drv_edge_ps = 0, drv_vcm_mv = 0;

    // final mux duty against corrector code, and the duty detector
    std::vector<double> dcc_codes, dcc_duty_pct;
    double det_trip_pct = 0;
    int det_polarity = 0;

    // receive clock: pad to slicer clock against deskew code
    std::vector<double> dsk_codes, dsk_delay_ps;
    double dsk_glitch_ps = 0;

    // slicer offset against trim code without mismatch, mismatch spread, sensitivity
    std::vector<double> trim_codes, trim_offset_mv;
    double slicer_sigma_mv = 0, slicer_min_input_mv = 0;

    // assumed for training runs and the error ratio
    double noise_mv_rms = 0, jitter_ps_rms = 0;
};

// Throws std::runtime_error on a missing, unknown, repeated or unparsable key.
Params read_params(const std::string& path);

// loss of one line alone between 50 ohm ports, in dB, as the channel deck measures it
double line_loss_db(const Params& params, double frequency_hz);

// flight time of one line, length * sqrt(permittivity) / c
double line_delay_s(const Params& params);

struct LaneCodes {
    int dcc = 16;
    int post = 0;
    int deskew = 32;
    int trim_rise = 32;
    int trim_fall = 32;
};

class Lane {
public:
    // mismatch_seed 0 draws no mismatch (the transistor lane has none); noisy adds noise and jitter
    Lane(const Params& params, std::uint64_t mismatch_seed, std::uint64_t noise_seed, bool noisy);

    // Throws std::out_of_range for a code outside its range. A deskew write whose code
    // crosses a carry glitches the receive clock for the next few decisions.
    void set_codes(const LaneCodes& codes);
    const LaneCodes& codes() const;

    // cal ties both slicer inputs to the common mode, so a decision shows the offset's sign
    void set_cal(bool on);

    // test hooks: extra offset beyond the trim range, outputs stuck at 0 or 1 (-1 releases)
    void set_extra_offset_mv(double rise, double fall);
    void set_stuck(int value);

    // Send serial bit n (even n goes to the rising-edge slicer) and return the decision
    // for bit n - kLatencyBits (0 while the pipeline fills).
    int step(int bit);

    // duty_det output for the current corrector code
    int detector() const;
    double duty_pct() const;

    // input-referred offset of a slicer (0 rising, 1 falling) at its current code, mismatch included
    double offset_mv(int slicer) const;

    // sampling instant of the even slicer from the data eye's centre, at the current deskew code
    double sample_offset_ps() const;

    // differential slicer input without noise or jitter, from the first bit's launch, every step_s
    std::vector<double> waveform(const std::vector<int>& bits, double step_s) const;

    // estimated log10 error ratio at the current codes over a repeating pattern, with the
    // assumed noise and jitter
    double ber_log10(const std::vector<int>& pattern) const;

private:
    struct Impl;
    std::shared_ptr<Impl> impl_;
};

}  // namespace lugvane
