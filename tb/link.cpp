#include "link.h"

#include <stdexcept>

#include "Vctrl_top.h"
#include "verilated.h"

namespace bench {

namespace {

constexpr int kTicksPerPhase = 2 * kTicksPerBit;     // 2 GHz phases are a quarter period apart
constexpr int kTicksPerCk2 = 8 * kTicksPerBit;
constexpr int kResetWords = 8;

// The demux outputs change 62.5 ps after ck2 rises, inside the 120 ps allowed.
constexpr int kStreamDelayTicks = kTicksPerBit;

// stream s is registered on the phase that closes its tx_mux4 window
int launch_phase(int stream) { return (stream % 4 + 1) % 4; }

int field(std::uint64_t word, int lane, int width) {
    return static_cast<int>((word >> (width * lane)) & ((1ULL << width) - 1));
}

}  // namespace

LinkSetup standard_setup(const lugvane::Params& params, std::uint64_t first_seed) {
    LinkSetup setup;
    setup.params.assign(kLanes + 1, params);
    for (int lane = 0; lane <= kLanes; ++lane) setup.mismatch_seeds.push_back(first_seed + lane);
    return setup;
}

Link::Link(const LinkSetup& setup) : setup_(setup), context_(std::make_unique<VerilatedContext>()) {
    if (setup_.params.size() != kLanes + 1 || setup_.mismatch_seeds.size() != kLanes + 1)
        throw std::invalid_argument("a link needs nine lane parameter sets and seeds");
    if (setup_.receive_phase_ticks < kTicksPerBit)
        throw std::invalid_argument("the receive phase must be at least one UI");
    for (int skew : setup_.skew_bits)
        if (skew < 0 || skew % 2 != 0 || skew > 32) throw std::invalid_argument("lane skew must be even, 0 to 32 bits");
    for (int phase : setup_.divider_phase)
        if (phase < 0 || phase > 3) throw std::invalid_argument("the divider start phase must be 0 to 3");

    // An assertion failure is counted per case, not fatal to the whole run.
    context_->fatalOnError(false);
    context_->errorLimit(1 << 30);
    // Every flop starts at all ones, and rst_n is raised before it falls. Verilator has no X,
    // so a reset derived from rst_n would otherwise start low and never give its flops the
    // falling edge that their asynchronous reset waits for.
    context_->randReset(1);
    top_ = std::make_unique<Vctrl_top>(context_.get(), "ctrl_top");

    for (int lane = 0; lane <= kLanes; ++lane) {
        lanes_.emplace_back(setup_.params[lane], setup_.mismatch_seeds[lane],
                            setup_.noise_seed * 1000 + lane, setup_.noisy);
        lanes_.back().set_codes(applied_[lane]);
    }

    // Reset falls before the clocks settle low, so no flop or assertion sees a clock edge while
    // the flops still hold their starting ones.
    top_->rst_n = 1;
    top_->eval();
    top_->rst_n = 0;
    top_->eval();
    top_->ck_word = 0;
    top_->ck_phase = 0;
    top_->ck2 = 0;
    top_->rx_stream = 0;
    top_->reg_addr = 0;
    top_->reg_wdata = 0;
    top_->reg_write = 0;
    top_->det = 0;
    top_->eval();
}

Link::~Link() {
    if (top_) top_->final();
}

void Link::reset(int release_tick) {
    if (release_tick >= kTicksPerWord) throw std::invalid_argument("the reset release tick must be below 256");
    in_reset_ = true;
    top_->rst_n = 0;
    top_->eval();
    run_words(kResetWords);

    // release between edges, or just before the chosen tick's edges
    if (release_tick < 0) {
        run_tick();
        while (tick_ % kTicksPerPhase == 0 || (tick_ - setup_.receive_phase_ticks) % kTicksPerBit == 0)
            run_tick();
    } else {
        while (tick_ % kTicksPerWord != release_tick) run_tick();
    }
    top_->rst_n = 1;
    top_->eval();
    in_reset_ = false;
    last_stream_ = top_->tx_stream;
    apply_outputs();
}

void Link::run_words(long words) {
    const long stop = (tick_ / kTicksPerWord + words) * kTicksPerWord;
    while (tick_ < stop) run_tick();
}

void Link::run_ticks(long ticks) {
    for (long tick = 0; tick < ticks; ++tick) run_tick();
}

void Link::run_tick() {
    const long tick = tick_;

    // tx_mux4 window j opens on phase j mod 4 and sends serial bits 2j (d0..d3) and 2j+1 (d4..d7)
    if (tick % kTicksPerPhase == 0) {
        const long window = tick / kTicksPerPhase;
        const int even_stream = static_cast<int>(window % 4);
        const std::uint64_t stream = top_->tx_stream;
        for (int lane = 0; lane < kLanes; ++lane) {
            sent_[lane][(2 * window) & 127] = (stream >> (8 * lane + even_stream)) & 1;
            sent_[lane][(2 * window + 1) & 127] = (stream >> (8 * lane + even_stream + 4)) & 1;
        }
    }

    // one serial bit a lane through the model
    if (tick % kTicksPerBit == 0) {
        const long bit = tick / kTicksPerBit;
        for (int lane = 0; lane < kLanes; ++lane) {
            const int value = sent_[lane][bit & 127];
            if (recording_) recorded_[lane].push_back(static_cast<std::uint8_t>(value));
            const int decision = lanes_[lane].step(value);
            const long decided_bit = bit - lugvane::kLatencyBits;
            if (decided_bit < 0) continue;
            decided_[lane][decided_bit & 127] = static_cast<std::uint8_t>(decision);
            if (counting_) {
                ++bits_counted_[lane];
                if (decision != sent_[lane][decided_bit & 127]) ++bit_errors_[lane];
            }
        }
    }

    // clock edges
    bool edge = false;
    unsigned rising = 0;
    if (tick % kTicksPerPhase == 0) {
        const int phase = static_cast<int>((tick / kTicksPerPhase) % 4);
        phases_ |= 1u << phase;
        phases_ &= ~(1u << ((phase + 2) % 4));
        rising = 1u << phase;
        const long in_word = tick % kTicksPerWord;
        if (in_word == 0) word_clock_ = true;
        if (in_word == kTicksPerWord / 2) word_clock_ = false;
        top_->ck_phase = phases_;
        top_->ck_word = word_clock_;
        edge = true;
    }

    // ck2 and streams of each lane
    // Slicer edge e of the receive clock (rising for even e) decides bit e - kLatencyBits - skew.
    // rx_div raises ck2 on every fourth rising edge from its start phase, and both demuxes hand
    // over the eight decisions before that edge together, stream s the one of edge
    // 2 (s mod 4) + s / 4 of the eight.
    const long since_first = tick - setup_.receive_phase_ticks;
    if (since_first >= 0) {
        for (int lane = 0; lane < kLanes; ++lane) {
            if ((dead_lanes_ >> lane) & 1) continue;
            const long since_ck2 = since_first - 2 * kTicksPerBit * setup_.divider_phase[lane];
            if (since_ck2 < 0) continue;
            const long in_cycle = since_ck2 % kTicksPerCk2;
            if (in_cycle == 0) {
                ck2_ |= 1u << lane;
            } else if (in_cycle == kTicksPerCk2 / 2) {
                ck2_ &= ~(1u << lane);
            } else if (in_cycle == kStreamDelayTicks) {
                const long rising_edge = (since_first - kStreamDelayTicks) / kTicksPerBit;
                std::uint64_t group = 0;
                for (int stream = 0; stream < 8; ++stream) {
                    const long edge_index = rising_edge - 8 + 2 * (stream % 4) + stream / 4;
                    const long bit = edge_index - lugvane::kLatencyBits - setup_.skew_bits[lane];
                    if (bit >= 0 && decided_[lane][bit & 127]) group |= 1ULL << stream;
                }
                rx_stream_ = (rx_stream_ & ~(0xFFULL << (8 * lane))) | group << (8 * lane);
            } else {
                continue;
            }
            edge = true;
        }
        top_->ck2 = static_cast<std::uint8_t>(ck2_);
        top_->rx_stream = rx_stream_;
    }

    if (edge) evaluate(rising);
    ++tick_;
}

void Link::evaluate(unsigned rising_phases) {
    top_->det = detector_bits_;
    top_->eval();
    context_->timeInc(1);

    const std::uint64_t stream = top_->tx_stream;
    if (!in_reset_) {
        const std::uint64_t changed = stream ^ last_stream_;
        for (int bit = 0; bit < 8 * kLanes; ++bit)
            if ((changed >> bit) & 1)
                if (!(rising_phases & (1u << launch_phase(bit % 8)))) ++launch_violations_;
    }
    last_stream_ = stream;
    apply_outputs();
}

void Link::apply_outputs() {
    const bool driver_on = top_->drv_en;
    for (int lane = 0; lane <= kLanes; ++lane) {
        const lugvane::LaneCodes codes = driven_codes(lane);
        lugvane::LaneCodes& applied = applied_[lane];
        if (codes.dcc != applied.dcc || codes.post != applied.post || codes.deskew != applied.deskew ||
            codes.trim_rise != applied.trim_rise || codes.trim_fall != applied.trim_fall) {
            lanes_[lane].set_codes(codes);
            applied = codes;
        }
        if (lane < kLanes) {
            // drv_en is low only in reset and one cycle after it or a restart, when no slicer
            // is read, so cal stands in for the line. The lane's drivers run with en low.
            const bool cal = this->cal(lane) || !driver_on;
            if (cal != applied_cal_[lane]) {
                lanes_[lane].set_cal(cal);
                applied_cal_[lane] = cal;
            }
        }
    }
    unsigned bits = 0;
    for (int lane = 0; lane <= kLanes; ++lane)
        if (lanes_[lane].detector()) bits |= 1u << lane;
    detector_bits_ = bits;
}

bool Link::link_up() const { return top_->link_up; }
int Link::cause() const { return top_->cause; }
int Link::cause_lane() const { return top_->cause_lane; }
int Link::cause_slicer() const { return top_->cause_slicer; }
bool Link::cal(int lane) const { return (top_->cal >> lane) & 1; }

lugvane::LaneCodes Link::driven_codes(int lane) const {
    lugvane::LaneCodes codes;
    codes.dcc = field(top_->dcc_code, lane, 5);
    if (lane < kLanes) {
        codes.post = field(top_->post_code, lane, 3);
        codes.deskew = field(top_->deskew_code, lane, 6);
        codes.trim_rise = field(top_->trim_rise, lane, 6);
        codes.trim_fall = field(top_->trim_fall, lane, 6);
    }
    return codes;
}

void Link::write_register(int address, std::uint32_t data) {
    // strobe held from mid-word over exactly one ck_word rising edge
    run_words(1);
    while (tick_ % kTicksPerWord != kTicksPerWord / 2 + 1) run_tick();
    top_->reg_addr = static_cast<std::uint8_t>(address);
    top_->reg_wdata = data;
    top_->reg_write = 1;
    for (int tick = 0; tick < kTicksPerWord; ++tick) run_tick();
    top_->reg_write = 0;
}

std::uint32_t Link::read_register(int address) {
    run_words(1);
    while (tick_ % kTicksPerWord != kTicksPerWord / 2 + 1) run_tick();
    top_->reg_addr = static_cast<std::uint8_t>(address);
    for (int tick = 0; tick < 2 * kTicksPerWord; ++tick) run_tick();
    return top_->reg_rdata;
}

void Link::watch_register(int address) { top_->reg_addr = static_cast<std::uint8_t>(address); }

std::uint32_t Link::watched_value() const { return top_->reg_rdata; }

void Link::count_errors(bool on) {
    counting_ = on;
    if (on) {
        bit_errors_.fill(0);
        bits_counted_.fill(0);
    }
}

void Link::record(bool on) {
    recording_ = on;
    if (on) {
        for (auto& bits : recorded_) bits.clear();
        recorded_from_ = (tick_ + kTicksPerBit - 1) / kTicksPerBit;
    }
}

int Link::assertion_failures() const { return context_->errorCount(); }

}  // namespace bench
