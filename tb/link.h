// ctrl_top closing its loops on nine lane models, one serial bit at a time
#pragma once

#include <array>
#include <cstdint>
#include <memory>
#include <vector>

#include "lane_model.h"

class Vctrl_top;
class VerilatedContext;

namespace bench {

constexpr int kLanes = 8;
constexpr int kClockLane = 8;

// time grid: an eighth of a UI, so a word (32 UI) is 256 ticks
constexpr int kTicksPerBit = 8;
constexpr int kTicksPerWord = 32 * kTicksPerBit;

struct LinkSetup {
    std::vector<lugvane::Params> params;          // data lanes, then the clock lane
    std::vector<std::uint64_t> mismatch_seeds;    // same order
    std::uint64_t noise_seed = 1;
    bool noisy = true;

    // first rising edge of the deskewed 8 GHz receive clock against the first ck_word rising
    // edge, at least one UI
    int receive_phase_ticks = 11;

    // rx_div start phase of each lane, 0 to 3: ck2 rises on receive clock cycle 4k + phase
    std::array<int, kLanes> divider_phase{};

    // extra receive latency of each lane in bits, even so the rising slicer keeps the even bits
    std::array<int, kLanes> skew_bits{};
};

// Builds the usual setup: one corner for every lane, lane l drawn with mismatch seed first_seed + l.
LinkSetup standard_setup(const lugvane::Params& params, std::uint64_t first_seed);

class Link {
public:
    explicit Link(const LinkSetup& setup);
    ~Link();
    Link(const Link&) = delete;
    Link& operator=(const Link&) = delete;

    // rst_n low for a few words, released between clock edges, or just before tick
    // release_tick (0 to 255) of a word
    void reset(int release_tick = -1);

    void run_words(long words);
    void run_ticks(long ticks);

    // Runs whole words until done() holds or max_words pass. Returns the words run,
    // or -1 on the time-out.
    template <class Done>
    long run_until(Done done, long max_words) {
        for (long words = 0; words < max_words; ++words) {
            if (done()) return words;
            run_words(1);
        }
        return done() ? max_words : -1;
    }

    // outputs
    bool link_up() const;
    int cause() const;
    int cause_lane() const;
    int cause_slicer() const;
    bool cal(int lane) const;
    lugvane::LaneCodes driven_codes(int lane) const;

    // register bus on ck_word
    void write_register(int address, std::uint32_t data);
    std::uint32_t read_register(int address);

    lugvane::Lane& lane(int index) { return lanes_.at(index); }
    const lugvane::Lane& lane(int index) const { return lanes_.at(index); }
    const LinkSetup& setup() const { return setup_; }

    // dead forwarded clock: every ck2 stops where it is, and so do the streams
    void set_clock_dead(bool dead) { dead_lanes_ = dead ? (1u << kLanes) - 1 : 0; }

    // one lane's rx_div or demux dead: only that lane's ck2 and streams stop
    void set_lane_clock_dead(int lane, bool dead) {
        dead_lanes_ = dead ? dead_lanes_ | 1u << lane : dead_lanes_ & ~(1u << lane);
    }

    // reg_rdata as it stands, with reg_addr held on one register until the next bus access
    void watch_register(int address);
    std::uint32_t watched_value() const;

    // Bench's own count of decisions that differ from the bit sent, while counting.
    void count_errors(bool on);
    long bit_errors(int lane) const { return bit_errors_.at(lane); }
    long bits_counted(int lane) const { return bits_counted_.at(lane); }

    // serial bits as sent on each lane, while recording
    void record(bool on);
    const std::vector<std::uint8_t>& recorded(int lane) const { return recorded_.at(lane); }
    // serial bit index of recorded()[0]; bit n enters the model at tick 8n
    long recorded_from() const { return recorded_from_; }

    // stream bits that changed on an edge other than their own launch phase
    long launch_violations() const { return launch_violations_; }

    // failed assertions of the RTL since construction
    int assertion_failures() const;

    long words() const { return tick_ / kTicksPerWord; }
    long ticks() const { return tick_; }

private:
    void run_tick();
    void evaluate(unsigned rising_phases);
    void apply_outputs();

    LinkSetup setup_;
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vctrl_top> top_;
    std::vector<lugvane::Lane> lanes_;

    long tick_ = 0;
    bool in_reset_ = true;
    unsigned dead_lanes_ = 0;

    // clocks as driven
    unsigned phases_ = 0;
    bool word_clock_ = false;
    unsigned ck2_ = 0;
    std::uint64_t rx_stream_ = 0;

    // serialiser, slicer and demux pipeline
    std::array<std::array<std::uint8_t, 128>, kLanes> sent_{};
    std::array<std::array<std::uint8_t, 128>, kLanes> decided_{};
    std::uint64_t last_stream_ = 0;

    // codes as last applied to the models
    std::array<lugvane::LaneCodes, kLanes + 1> applied_{};
    std::array<bool, kLanes> applied_cal_{};
    unsigned detector_bits_ = 0;

    bool counting_ = false;
    std::array<long, kLanes> bit_errors_{};
    std::array<long, kLanes> bits_counted_{};
    bool recording_ = false;
    std::array<std::vector<std::uint8_t>, kLanes> recorded_;
    long recorded_from_ = 0;
    long launch_violations_ = 0;
};

}  // namespace bench
