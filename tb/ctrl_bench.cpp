// Logic bench: ctrl_top trains nine lane models, in self-checking cases or one training run
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <exception>
#include <functional>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include "lane_model.h"
#include "link.h"
#include "registers.h"
#include "sweep.h"

namespace {

using bench::kClockLane;
using bench::kLanes;
using bench::Link;
using bench::LinkSetup;

// time-outs in ck_word cycles
constexpr long kBringUpWords = 120000;
constexpr long kFlagWords = 120000;
constexpr long kLossOfLockWords = 256;
constexpr long kSettledWords = 256;
constexpr long kDutyWords = 8000;
constexpr long kPrbs15Bits = 1048576;
constexpr long kClockLossWords = 8;

// sequencer steps
constexpr int kStepDuty = 2;
constexpr int kStepOffset = 4;
constexpr int kStepTraining = 5;
constexpr int kStepAlignment = 6;
constexpr int kStepCheck = 7;
constexpr int kStepLinkUp = 8;

// cause codes
constexpr int kCauseNone = 0;
constexpr int kCauseDutyPinned = 1;
constexpr int kCauseClockDead = 2;
constexpr int kCauseTrimPinned = 3;
constexpr int kCauseDeskewCut = 4;
constexpr int kCauseLossOfLock = 9;

constexpr std::uint64_t kFirstSeed = 101;

// checks of one case

class Checks {
public:
    void expect(bool condition, const std::string& what) {
        if (!condition) failed_.push_back(what);
    }
    bool passed() const { return failed_.empty(); }
    std::string summary() const {
        std::string text;
        for (const auto& item : failed_) text += (text.empty() ? "" : "; ") + item;
        return text;
    }

private:
    std::vector<std::string> failed_;
};

std::string describe_cause(const Link& link) {
    std::ostringstream text;
    text << "cause " << link.cause() << " lane " << link.cause_lane() << " slicer " << link.cause_slicer();
    return text.str();
}

// resets and waits for link up or a cause, whichever comes first
long bring_up(Link& link, long max_words) {
    link.reset();
    return link.run_until([&] { return link.link_up() || link.cause() != kCauseNone; }, max_words);
}

void expect_clean(Checks& checks, const Link& link) {
    checks.expect(link.assertion_failures() == 0,
                  std::to_string(link.assertion_failures()) + " RTL assertion failures");
    checks.expect(link.launch_violations() == 0,
                  std::to_string(link.launch_violations()) + " stream changes off their launch phase");
}

void expect_linked(Checks& checks, const Link& link, long words) {
    checks.expect(words >= 0, "no link up or cause within the time-out");
    checks.expect(link.link_up(), "link not up");
    checks.expect(link.cause() == kCauseNone, describe_cause(link));
}

// every code strictly inside its range, so no loop ended against a code end
void expect_codes_inside(Checks& checks, const Link& link) {
    for (int lane = 0; lane <= kLanes; ++lane) {
        const auto codes = link.driven_codes(lane);
        const std::string name = "lane " + std::to_string(lane);
        checks.expect(codes.dcc > 0 && codes.dcc < lugvane::kDccCodes - 1, name + " dcc " + std::to_string(codes.dcc));
        if (lane == kClockLane) continue;
        checks.expect(codes.deskew > 0 && codes.deskew < lugvane::kDeskewCodes - 1,
                      name + " deskew " + std::to_string(codes.deskew));
        checks.expect(codes.trim_rise > 0 && codes.trim_rise < lugvane::kTrimCodes - 1,
                      name + " trim_rise " + std::to_string(codes.trim_rise));
        checks.expect(codes.trim_fall > 0 && codes.trim_fall < lugvane::kTrimCodes - 1,
                      name + " trim_fall " + std::to_string(codes.trim_fall));
    }
}

// bench's own bit errors over some words after lock
void expect_error_free(Checks& checks, Link& link, long words) {
    link.count_errors(true);
    link.run_words(words);
    link.count_errors(false);
    for (int lane = 0; lane < kLanes; ++lane)
        checks.expect(link.bit_errors(lane) == 0,
                      "lane " + std::to_string(lane) + " " + std::to_string(link.bit_errors(lane)) + " bit errors");
}

struct Result {
    std::string name;
    bool passed;
    std::string detail;
};

class Runner {
public:
    void run(const std::string& name, const std::function<std::string(Checks&)>& body) {
        Checks checks;
        std::string detail;
        try {
            detail = body(checks);
        } catch (const std::exception& error) {
            checks.expect(false, std::string("exception: ") + error.what());
        }
        const bool passed = checks.passed();
        std::printf("case %-22s %s  %s%s%s\n", name.c_str(), passed ? "pass" : "FAIL", detail.c_str(),
                    passed ? "" : "  failed: ", passed ? "" : checks.summary().c_str());
        std::fflush(stdout);
        results_.push_back({name, passed, detail});
    }

    int failures() const {
        return static_cast<int>(std::count_if(results_.begin(), results_.end(), [](const Result& r) { return !r.passed; }));
    }
    int cases() const { return static_cast<int>(results_.size()); }

private:
    std::vector<Result> results_;
};

// cases

std::unique_ptr<Link> linked;   // the bring-up case's link, reused by the checks after lock

std::string case_bring_up(const lugvane::Params& params, Checks& checks) {
    linked = std::make_unique<Link>(bench::standard_setup(params, kFirstSeed));
    const long words = bring_up(*linked, kBringUpWords);
    expect_linked(checks, *linked, words);
    expect_codes_inside(checks, *linked);
    if (linked->link_up()) expect_error_free(checks, *linked, kSettledWords);
    expect_clean(checks, *linked);
    return "words=" + std::to_string(words);
}

std::string case_duty(Checks& checks) {
    checks.expect(linked && linked->link_up(), "no linked bring-up to check");
    if (!linked) return "";
    double worst_ps = 0;
    for (int lane = 0; lane <= kLanes; ++lane) {
        const double error_ps = std::abs(linked->lane(lane).duty_pct() - 50.0) / 100.0 * 2 * lugvane::kUi * 1e12;
        worst_ps = std::max(worst_ps, error_ps);
        checks.expect(error_ps <= 3.75, "lane " + std::to_string(lane) + " duty off by " + std::to_string(error_ps) + " ps");
    }
    char text[64];
    std::snprintf(text, sizeof text, "worst_duty_error_ps=%.2f", worst_ps);
    return text;
}

// The detector reads the other way round. With the loop direction set to match, every duty
// must still settle, and with it left as it is the codes must run into an end.
std::string case_duty_inverted(const lugvane::Params& params, bool direction_matched, Checks& checks) {
    lugvane::Params inverted = params;
    inverted.det_polarity = -params.det_polarity;
    Link link(bench::standard_setup(inverted, kFirstSeed));
    link.reset();
    checks.expect(bench::sequencer_step(link) < kStepDuty, "duty loops started before the direction was set");
    const bool duty_falls = inverted.dcc_duty_pct.back() < inverted.dcc_duty_pct.front();
    const bool steps_up = (inverted.det_polarity > 0) == duty_falls;
    bench::set_duty_direction(link, direction_matched ? steps_up : !steps_up);

    // polls every 16 words until the duty step is over
    long words = -1;
    for (long word = 0; word < kDutyWords; word += 16) {
        if (bench::sequencer_step(link) > kStepDuty || link.cause() != kCauseNone) {
            words = link.words();
            break;
        }
        link.run_words(16);
    }
    checks.expect(words >= 0, "duty step not over within " + std::to_string(kDutyWords) + " words");

    double worst_ps = 0;
    for (int lane = 0; lane <= kLanes; ++lane)
        worst_ps = std::max(worst_ps, std::abs(link.lane(lane).duty_pct() - 50.0) / 100.0 * 2 * lugvane::kUi * 1e12);
    if (direction_matched) {
        checks.expect(link.cause() == kCauseNone, describe_cause(link));
        checks.expect(worst_ps <= 3.75, "duty off by " + std::to_string(worst_ps) + " ps");
    } else {
        checks.expect(link.cause() == kCauseDutyPinned && link.cause_lane() == 0,
                      describe_cause(link) + ", expected 1 lane 0");
    }
    expect_clean(checks, link);
    char text[96];
    std::snprintf(text, sizeof text, "%s worst_duty_error_ps=%.2f words=%ld", describe_cause(link).c_str(), worst_ps,
                  words);
    return text;
}

std::string case_post(const lugvane::Params& params, Checks& checks) {
    checks.expect(linked && linked->link_up(), "no linked bring-up to check");
    if (!linked) return "";
    std::ostringstream detail;
    for (int lane = 0; lane < kLanes; ++lane) {
        const auto trained = linked->driven_codes(lane);
        const auto widths = bench::window_widths(params, kFirstSeed + lane, trained);
        const int best = *std::max_element(widths.begin(), widths.end());
        const int chosen = widths[trained.post];

        // Training runs with noise and the sweep without, so one code of width may differ.
        checks.expect(chosen >= best - 1, "lane " + std::to_string(lane) + " post " + std::to_string(trained.post) +
                                              " window " + std::to_string(chosen) + " against " + std::to_string(best));
        if (lane == 0) {
            detail << "lane0_post=" << trained.post << " widths=";
            for (int post = 0; post < lugvane::kPostCodes; ++post) detail << (post ? "," : "") << widths[post];
        }
    }
    return detail.str();
}

// Offset of a slicer without mismatch at one trim code, as the model extends the characterised table.
double trim_reach_mv(const lugvane::Params& params, int code) {
    lugvane::Lane lane(params, 0, kFirstSeed, false);
    lugvane::LaneCodes codes;
    codes.trim_rise = code;
    lane.set_codes(codes);
    return lane.offset_mv(0);
}

// An extra offset past what the trim can take back at either end, with room for mismatch.
double beyond_trim_mv(const lugvane::Params& params, int sign) {
    const double margin = 20.0 + 4.0 * params.slicer_sigma_mv;
    return sign > 0 ? margin - trim_reach_mv(params, 0) : -margin - trim_reach_mv(params, lugvane::kTrimCodes - 1);
}

std::string case_impossible_cal(const lugvane::Params& params, int lane, int slicer, double extra_mv, Checks& checks,
                                bool& flagged) {
    Link link(bench::standard_setup(params, kFirstSeed));
    link.lane(lane).set_extra_offset_mv(slicer == 0 ? extra_mv : 0, slicer == 1 ? extra_mv : 0);
    const long words = bring_up(link, kFlagWords);
    checks.expect(words >= 0, "no cause within the time-out");
    checks.expect(!link.link_up(), "link came up");
    flagged = link.cause() == kCauseTrimPinned && link.cause_lane() == lane && link.cause_slicer() == slicer;
    checks.expect(flagged, describe_cause(link) + ", expected " + std::to_string(kCauseTrimPinned) + " lane " +
                               std::to_string(lane) + " slicer " + std::to_string(slicer));
    expect_clean(checks, link);
    return describe_cause(link) + " extra_mv=" + std::to_string(extra_mv).substr(0, 6) + " words=" +
           std::to_string(words);
}

std::string case_dead_clock(const lugvane::Params& params, Checks& checks) {
    Link link(bench::standard_setup(params, kFirstSeed));
    link.set_clock_dead(true);
    const long words = bring_up(link, kFlagWords);
    checks.expect(words >= 0, "no cause within the time-out");
    checks.expect(!link.link_up(), "link came up");
    checks.expect(link.cause() == kCauseClockDead && link.cause_lane() == kClockLane,
                  describe_cause(link) + ", expected 2 lane 8");
    expect_clean(checks, link);
    return describe_cause(link) + " words=" + std::to_string(words);
}

std::string case_stuck_slicer(int lane, int value, Checks& checks) {
    checks.expect(linked && linked->link_up(), "no linked bring-up to check");
    if (!linked || !linked->link_up()) return "";
    linked->lane(lane).set_stuck(value);
    const long words = linked->run_until([&] { return linked->cause() != kCauseNone; }, kLossOfLockWords);
    checks.expect(words >= 0, "no cause within " + std::to_string(kLossOfLockWords) + " words");
    checks.expect(!linked->link_up(), "link still up");
    checks.expect(linked->cause() == kCauseLossOfLock && linked->cause_lane() == lane,
                  describe_cause(*linked) + ", expected 9 lane " + std::to_string(lane));
    expect_clean(checks, *linked);
    linked->lane(lane).set_stuck(-1);
    return describe_cause(*linked) + " words=" + std::to_string(words);
}

// Delays every code of the deskew table by shift_ps and sets the carry glitch.
lugvane::Params shifted_deskew(lugvane::Params params, double shift_ps, double glitch_ps) {
    for (double& delay : params.dsk_delay_ps) delay += shift_ps;
    params.dsk_glitch_ps = glitch_ps;
    return params;
}

std::string case_deskew_centre(const lugvane::Params& params, Checks& checks) {
    // The neighbouring eye fills the top codes, and every carry glitches the receive clock.
    const double shift_ps = 15, glitch_ps = std::max(params.dsk_glitch_ps, 30.0), tolerance_ps = 6;
    LinkSetup setup = bench::standard_setup(shifted_deskew(params, shift_ps, glitch_ps), kFirstSeed);
    Link link(setup);
    const long words = bring_up(link, kBringUpWords);
    expect_linked(checks, link, words);
    double worst_ps = 0;
    int least_margin = lugvane::kDeskewCodes;
    for (int lane = 0; lane < kLanes; ++lane) {
        const std::string name = "lane " + std::to_string(lane);
        const double offset_ps = link.lane(lane).sample_offset_ps();
        if (std::abs(offset_ps) > std::abs(worst_ps)) worst_ps = offset_ps;
        checks.expect(std::abs(offset_ps) <= tolerance_ps,
                      name + " samples " + std::to_string(offset_ps) + " ps from the eye centre");

        // The trained code must sit well inside the lane's own window, and the case is only
        // worth its name if the neighbouring eye does reach the top code.
        const auto codes = link.driven_codes(lane);
        bool neighbour = false, inside = false;
        for (const auto& run : bench::passing_runs(setup.params[lane], setup.mismatch_seeds[lane], codes)) {
            if (run.shift != 0 && run.last == lugvane::kDeskewCodes - 1) neighbour = true;
            if (run.shift == 0 && codes.deskew >= run.first && codes.deskew <= run.last) {
                inside = true;
                const int margin = std::min(codes.deskew - run.first, run.last - codes.deskew);
                least_margin = std::min(least_margin, margin);
                checks.expect(4 * margin >= run.width(), name + " deskew " + std::to_string(codes.deskew) +
                                                             " near an end of its window " + std::to_string(run.first) +
                                                             ".." + std::to_string(run.last));
            }
        }
        checks.expect(neighbour, name + " has no neighbouring eye at code 63");
        checks.expect(inside, name + " deskew " + std::to_string(codes.deskew) + " outside its own window");
    }
    if (link.link_up()) expect_error_free(checks, link, kSettledWords);
    expect_clean(checks, link);
    char text[128];
    std::snprintf(text, sizeof text, "worst_offset_ps=%.1f least_margin_codes=%d lane0_deskew=%d words=%ld", worst_ps,
                  least_margin, link.driven_codes(0).deskew, words);
    return text;
}

std::string case_deskew_cut(const lugvane::Params& params, Checks& checks) {
    // Lane 6 alone has its own eye cut off by code 0, longer than the neighbouring eye at the top.
    const int lane = 6;
    LinkSetup setup = bench::standard_setup(params, kFirstSeed);
    setup.params[lane] = shifted_deskew(params, 25, params.dsk_glitch_ps);
    Link link(setup);
    const long words = bring_up(link, kFlagWords);
    checks.expect(words >= 0, "no cause within the time-out");
    checks.expect(link.cause() == kCauseDeskewCut && link.cause_lane() == lane,
                  describe_cause(link) + ", expected 4 lane " + std::to_string(lane));
    expect_clean(checks, link);
    return describe_cause(link) + " words=" + std::to_string(words);
}

std::string case_arrival_phase(const lugvane::Params& params, Checks& checks) {
    // Steps of 17 ticks cover one word and every eighth of a UI, edges that coincide with
    // ck_word included. Each step gives the lanes all four divider start phases, and each lane
    // meets every start phase over the steps.
    constexpr int kSteps = 16;
    int linked_count = 0;
    for (int step = 0; step < kSteps; ++step) {
        LinkSetup setup = bench::standard_setup(params, kFirstSeed);
        setup.receive_phase_ticks = bench::kTicksPerBit + 17 * step;
        for (int lane = 0; lane < kLanes; ++lane) setup.divider_phase[lane] = (step + lane) % 4;
        Link link(setup);
        const long words = bring_up(link, kBringUpWords);
        const std::string where = "phase step " + std::to_string(step) + ": ";
        checks.expect(words >= 0 && link.link_up(), where + "no link, " + describe_cause(link));
        if (!link.link_up()) continue;
        bench::clear_error_counts(link);
        expect_error_free(checks, link, kSettledWords);
        long errors = 0;
        for (int lane = 0; lane < kLanes; ++lane) errors += bench::error_count(link, lane);
        checks.expect(errors == 0, where + std::to_string(errors) + " errors counted by the checkers");
        const int overflow = bench::overflow_flags(link);
        checks.expect(overflow == 0, where + "FIFO overflow flags " + std::to_string(overflow));
        const int underflow = bench::underflow_flags(link);
        checks.expect(underflow == 0, where + "FIFO underflow flags " + std::to_string(underflow));
        checks.expect(link.link_up() && link.cause() == kCauseNone, where + describe_cause(link));
        expect_clean(checks, link);
        if (link.link_up() && link.cause() == kCauseNone && errors == 0 && overflow == 0 && underflow == 0)
            ++linked_count;
    }
    return "steps=" + std::to_string(kSteps) + " clean=" + std::to_string(linked_count);
}

// rst_n rises just before every eighth tick of a word, so once right before each phase edge
// (ck_word's included) and once between two phase edges.
constexpr int kReleaseStep = 8;
constexpr long kSettleWords = 8;
constexpr long kComparedWords = 16;

// distinct values, in order
std::string spread(std::vector<long> values) {
    std::sort(values.begin(), values.end());
    values.erase(std::unique(values.begin(), values.end()), values.end());
    std::string text;
    for (long value : values) text += (text.empty() ? "" : ",") + std::to_string(value);
    return text;
}

std::string case_reset_instant(const lugvane::Params& params, Checks& checks) {
    // After every release each lane's serial bits, once settled, must be its generator's PRBS7
    // bit for bit, and the generator's first bit must fall the same number of bits after the
    // first ck_word edge that sees rst_n high. The sequence repeats every 127 bits, so we know
    // that offset modulo 127, which still tells every shift of a stream or a word apart.
    Link link(bench::standard_setup(params, kFirstSeed));
    std::vector<long> offsets;
    for (int release = 0; release < bench::kTicksPerWord; release += kReleaseStep) {
        link.reset(release);
        const long first_edge = (link.ticks() + bench::kTicksPerWord - 1) / bench::kTicksPerWord;
        link.run_words(kSettleWords);
        link.record(true);
        link.run_words(kComparedWords);
        link.record(false);

        std::string broken;
        for (int lane = 0; lane < kLanes; ++lane) {
            // the seed that ctrl_top gives lane l's generator
            const unsigned seed = (0x7fffu - 1021u * lane) & 0x7fffu;
            const int phase = bench::prbs7_phase(link.recorded(lane), seed);
            if (phase < 0) {
                broken += (broken.empty() ? "" : ",") + std::to_string(lane);
                continue;
            }
            offsets.push_back(((link.recorded_from() - 32 * first_edge - phase) % 127 + 127) % 127);
        }
        checks.expect(broken.empty(), "release at tick " + std::to_string(release) + ": lanes " + broken +
                                          " not their PRBS7");
        expect_clean(checks, link);
    }

    const std::string offset = spread(offsets);
    checks.expect(offset.find(',') == std::string::npos, "sequence starts " + offset + " bits after ck_word");
    return "releases=" + std::to_string(bench::kTicksPerWord / kReleaseStep) + " sequence_offset_bits=" + offset;
}

// Stops the forwarded clock, or one lane's ck2, part of a word after STATUS first shows the
// step. The receive phase and the divider start phases put the lanes' FIFO writes on both sides
// of a ck_word edge, so the lanes see the stop a word apart, and the stop moves through the word
// from step to step.
std::string case_clock_stop(const lugvane::Params& params, int step, int dead_lane, Checks& checks) {
    LinkSetup setup = bench::standard_setup(params, kFirstSeed);
    setup.receive_phase_ticks = 144;
    for (int lane = 0; lane < kLanes; ++lane) setup.divider_phase[lane] = 3 * lane % 4;
    Link link(setup);
    link.reset();
    link.watch_register(bench::address::kStatus);
    const long reached = link.run_until(
        [&] { return bench::status_step(link.watched_value()) == step || link.cause() != kCauseNone; },
        kBringUpWords);
    checks.expect(reached >= 0 && link.cause() == kCauseNone,
                  "step " + std::to_string(step) + " not reached, " + describe_cause(link));
    if (reached < 0 || link.cause() != kCauseNone) return describe_cause(link);

    link.run_ticks(40 + 48 * (step - kStepOffset));
    if (dead_lane < 0)
        link.set_clock_dead(true);
    else
        link.set_lane_clock_dead(dead_lane, true);
    const long stopped = link.ticks();
    link.run_until([&] { return link.cause() != kCauseNone; }, kClockLossWords);
    const long words =
        link.cause() == kCauseNone ? -1 : (link.ticks() - stopped + bench::kTicksPerWord - 1) / bench::kTicksPerWord;
    const int expected_lane = dead_lane < 0 ? kClockLane : dead_lane;
    checks.expect(words >= 0, "no cause within " + std::to_string(kClockLossWords) + " words");
    checks.expect(!link.link_up(), "link still up");
    checks.expect(link.cause() == kCauseClockDead && link.cause_lane() == expected_lane,
                  describe_cause(link) + ", expected 2 lane " + std::to_string(expected_lane));
    expect_clean(checks, link);
    return describe_cause(link) + " step=" + std::to_string(step) + " at_word=" + std::to_string(reached) +
           " words=" + std::to_string(words);
}

std::string case_word_order(const lugvane::Params& params, Checks& checks) {
    // Each lane arrives a different even number of bits late, so each needs its own slip.
    LinkSetup setup = bench::standard_setup(params, kFirstSeed);
    setup.skew_bits = {0, 2, 6, 10, 14, 18, 24, 30};
    Link link(setup);
    const long words = bring_up(link, kBringUpWords);
    expect_linked(checks, link, words);
    if (!link.link_up()) return describe_cause(link);
    link.record(true);
    link.run_words(64);
    link.record(false);
    for (int lane = 0; lane < kLanes; ++lane)
        checks.expect(bench::prbs7_order_errors(link.recorded(lane)) == 0,
                      "lane " + std::to_string(lane) + " serial bits break the PRBS7 recurrence");
    expect_error_free(checks, link, kSettledWords);

    // A lane that arrives k bits late needs a slip k larger, modulo a word.
    std::ostringstream slips;
    const int reference = bench::slip(link, 0);
    for (int lane = 0; lane < kLanes; ++lane) {
        const int slip = bench::slip(link, lane);
        slips << (lane ? "," : "") << slip;
        checks.expect((slip - setup.skew_bits[lane] - reference + 64) % 32 == 0,
                      "lane " + std::to_string(lane) + " slip " + std::to_string(slip) + " against lane 0 " +
                          std::to_string(reference) + " and skew " + std::to_string(setup.skew_bits[lane]));
    }

    // a fixed word goes out bit 0 first
    constexpr std::uint32_t kWord = 0x0000'0f35;
    bench::send_word(link, kWord);
    link.run_words(8);
    link.record(true);
    link.run_words(8);
    link.record(false);
    for (int lane = 0; lane < kLanes; ++lane)
        checks.expect(bench::word_rotation(link.recorded(lane), kWord) >= 0,
                      "lane " + std::to_string(lane) + " does not send the fixed word bit 0 first");
    expect_clean(checks, link);
    return "slips=" + slips.str() + " words=" + std::to_string(words);
}

std::string case_prbs15(Checks& checks, long& bits, long& errors) {
    checks.expect(linked && linked->link_up(), "no linked bring-up to check");
    if (!linked || !linked->link_up()) return "";

    // bring the link up again on PRBS15
    bench::restart_with_prbs15(*linked);
    linked->run_words(4);
    const long words = linked->run_until([&] { return linked->link_up() || linked->cause() != kCauseNone; },
                                         kBringUpWords);
    expect_linked(checks, *linked, words);
    if (!linked->link_up()) return describe_cause(*linked);
    linked->record(true);
    linked->run_words(64);
    linked->record(false);
    for (int lane = 0; lane < kLanes; ++lane)
        checks.expect(bench::prbs15_order_errors(linked->recorded(lane)) == 0,
                      "lane " + std::to_string(lane) + " does not send PRBS15 in bit order");

    // long run, counted by the controller's checkers and by the bench
    bench::clear_error_counts(*linked);
    linked->count_errors(true);
    linked->run_words((kPrbs15Bits + 31) / 32);
    linked->count_errors(false);
    long bench_errors = 0;
    errors = 0;
    bits = linked->bits_counted(0);
    for (int lane = 0; lane < kLanes; ++lane) {
        bits = std::min(bits, linked->bits_counted(lane));
        bench_errors += linked->bit_errors(lane);
        errors += bench::error_count(*linked, lane);
    }
    checks.expect(bits >= 1000000, "only " + std::to_string(bits) + " bits a lane");
    checks.expect(errors == 0, std::to_string(errors) + " errors counted by the checkers");
    checks.expect(bench_errors == 0, std::to_string(bench_errors) + " bit errors counted by the bench");
    checks.expect(linked->link_up() && linked->cause() == kCauseNone, describe_cause(*linked));
    expect_clean(checks, *linked);
    return "bits_per_lane=" + std::to_string(bits) + " errors=" + std::to_string(errors) +
           " bench_errors=" + std::to_string(bench_errors) + " words=" + std::to_string(words);
}

int run_cases(const lugvane::Params& params) {
    Runner runner;
    long prbs15_bits = 0, prbs15_errors = -1;
    bool rise_flagged = false, fall_flagged = false;

    runner.run("bring_up", [&](Checks& c) { return case_bring_up(params, c); });
    runner.run("duty_loop", [&](Checks& c) { return case_duty(c); });
    runner.run("post_choice", [&](Checks& c) { return case_post(params, c); });
    runner.run("prbs15", [&](Checks& c) { return case_prbs15(c, prbs15_bits, prbs15_errors); });
    runner.run("stuck_slicer", [&](Checks& c) { return case_stuck_slicer(3, 0, c); });
    linked.reset();

    runner.run("duty_inverted_detector", [&](Checks& c) { return case_duty_inverted(params, true, c); });
    runner.run("duty_wrong_direction", [&](Checks& c) { return case_duty_inverted(params, false, c); });
    runner.run("impossible_cal_rise", [&](Checks& c) { return case_impossible_cal(params, 5, 0, beyond_trim_mv(params, +1), c, rise_flagged); });
    runner.run("impossible_cal_fall", [&](Checks& c) { return case_impossible_cal(params, 2, 1, beyond_trim_mv(params, -1), c, fall_flagged); });
    runner.run("dead_clock_lane", [&](Checks& c) { return case_dead_clock(params, c); });
    runner.run("clock_stop_offset", [&](Checks& c) { return case_clock_stop(params, kStepOffset, -1, c); });
    runner.run("clock_stop_training", [&](Checks& c) { return case_clock_stop(params, kStepTraining, -1, c); });
    runner.run("clock_stop_alignment", [&](Checks& c) { return case_clock_stop(params, kStepAlignment, -1, c); });
    runner.run("clock_stop_prbs_check", [&](Checks& c) { return case_clock_stop(params, kStepCheck, -1, c); });
    runner.run("clock_stop_link_up", [&](Checks& c) { return case_clock_stop(params, kStepLinkUp, -1, c); });
    runner.run("lane_clock_stop", [&](Checks& c) { return case_clock_stop(params, kStepTraining, 5, c); });
    runner.run("reset_instant", [&](Checks& c) { return case_reset_instant(params, c); });
    runner.run("deskew_centre", [&](Checks& c) { return case_deskew_centre(params, c); });
    runner.run("deskew_cut_off", [&](Checks& c) { return case_deskew_cut(params, c); });
    runner.run("word_order", [&](Checks& c) { return case_word_order(params, c); });
    runner.run("arrival_phase", [&](Checks& c) { return case_arrival_phase(params, c); });

    std::printf("prbs15_bits = %ld\n", prbs15_bits);
    std::printf("prbs15_errors = %ld\n", prbs15_errors);
    std::printf("impossible_cal_flagged = %d\n", rise_flagged && fall_flagged ? 1 : 0);
    std::printf("failures = %d\n", runner.failures());
    std::printf("cases = %d\n", runner.cases());
    return 0;
}

int run_training(const lugvane::Params& params) {
    // lane 0 has no mismatch, like the transistor lane
    LinkSetup setup = bench::standard_setup(params, kFirstSeed);
    setup.mismatch_seeds[0] = 0;
    Link link(setup);
    const long words = bring_up(link, kBringUpWords);
    const auto codes = link.driven_codes(0);
    std::printf("words = %ld\n", words);
    std::printf("code_dcc_data = %d\n", codes.dcc);
    std::printf("code_dcc_clock = %d\n", link.driven_codes(kClockLane).dcc);
    std::printf("code_post = %d\n", codes.post);
    std::printf("code_deskew = %d\n", codes.deskew);
    std::printf("code_trim_rise = %d\n", codes.trim_rise);
    std::printf("code_trim_fall = %d\n", codes.trim_fall);
    std::printf("link_up = %d\n", link.link_up() ? 1 : 0);
    std::printf("cause = %d\n", link.cause());
    std::printf("assertion_failures = %d\n", link.assertion_failures());
    return link.link_up() && link.assertion_failures() == 0 ? 0 : 1;
}

int usage() {
    std::fprintf(stderr, "usage: ctrl_bench cases|train --params FILE\n");
    return 2;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 4 || std::string(argv[2]) != "--params") return usage();
    const std::string mode = argv[1];
    if (mode != "cases" && mode != "train") return usage();

    lugvane::Params params;
    try {
        params = lugvane::read_params(argv[3]);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "ctrl_bench: %s\n", error.what());
        return 2;
    }
    try {
        return mode == "cases" ? run_cases(params) : run_training(params);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "ctrl_bench: %s\n", error.what());
        return 1;
    }
}
