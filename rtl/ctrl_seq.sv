// Bring-up sequencer. After reset or a restart it enables the drivers, waits for the bias, runs
// the duty loops, checks that every receive clock writes its FIFO once a word, calibrates the
// slicers, trains post tap and deskew, aligns words by slip, checks PRBS and reports link up.
// Every step ends in a cause code on failure, and each has its own cycle limit. From calibration
// on, a write pointer that stands still for four words or a FIFO underflow names the receive
// clock, ahead of the step's own cause. Once the link is up, a missing word, an all-zero or an
// all-one word is a loss of lock.
module ctrl_seq #(
    parameter int LANES = 8
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  restart,

    // settings
    input  logic [15:0]           bias_wait,
    input  logic [7:0]            ignore_words,
    input  logic [7:0]            dwell_words,
    input  logic [7:0]            average_words,
    input  logic [7:0]            settle_cycles,
    input  logic [15:0]           check_words,
    input  logic                  prbs15,

    // lane status
    input  logic [LANES:0]        duty_done,
    input  logic [LANES:0]        duty_pinned,
    input  logic [LANES:0]        duty_stalled,
    input  logic [LANES-1:0]      rx_advance,
    input  logic [LANES-1:0]      rx_overflow,
    input  logic [LANES-1:0]      rx_underflow,
    input  logic [LANES-1:0]      rx_valid,
    // whether each lane's received word is the align word
    input  logic [LANES-1:0]      rx_aligned,
    input  logic [2*LANES-1:0]    offset_done,
    input  logic [2*LANES-1:0]    offset_pinned,
    input  logic [2*LANES-1:0]    offset_stalled,
    input  logic [LANES-1:0]      train_done,
    input  logic [7*LANES-1:0]    train_width,
    input  logic [LANES-1:0]      train_cut,
    input  logic [6*LANES-1:0]    check_errors,
    input  logic [LANES-1:0]      check_stuck,

    // control
    output logic                  drv_en,
    output logic                  cal,
    output logic [2:0]            pattern,
    output logic                  duty_start,
    output logic                  offset_start,
    output logic                  train_start,
    output logic                  check_seed,
    output logic                  counting,
    output logic [5*LANES-1:0]    slip,
    output logic [3:0]            step,
    output logic                  link_up,
    output logic [3:0]            cause,
    output logic [3:0]            cause_lane,
    output logic                  cause_slicer
);

    localparam logic [2:0] PATTERN_PRBS7 = 3'd0;
    localparam logic [2:0] PATTERN_PRBS15 = 3'd1;
    localparam logic [2:0] PATTERN_CLOCK = 3'd2;
    localparam logic [2:0] PATTERN_ALIGN = 3'd3;

    localparam logic [3:0] CAUSE_DUTY = 4'd1;
    localparam logic [3:0] CAUSE_RX_CLOCK = 4'd2;
    localparam logic [3:0] CAUSE_OFFSET = 4'd3;
    localparam logic [3:0] CAUSE_CUT_OFF = 4'd4;
    localparam logic [3:0] CAUSE_NO_PASS = 4'd5;
    localparam logic [3:0] CAUSE_ALIGN = 4'd6;
    localparam logic [3:0] CAUSE_PRBS = 4'd7;
    localparam logic [3:0] CAUSE_OVERFLOW = 4'd8;
    localparam logic [3:0] CAUSE_LOCK = 4'd9;
    localparam logic [3:0] CAUSE_TIMEOUT = 4'd10;

    localparam int ALIGN_COMPARES = 4;
    // A new transmit pattern also crosses the gearbox, the serialiser and the channel, so we
    // wait this many words beyond the receive latency before trusting it.
    localparam int PATTERN_WORDS = 4;
    localparam int CLOCK_WAIT = 8;
    localparam int CLOCK_WINDOW = 32;
    localparam int QUIET_WORDS = 4;

    typedef enum logic [3:0] {
        START   = 4'd0,
        BIAS    = 4'd1,
        DUTY    = 4'd2,
        RXCLOCK = 4'd3,
        OFFSET  = 4'd4,
        TRAIN   = 4'd5,
        ALIGN   = 4'd6,
        CHECK   = 4'd7,
        LINK    = 4'd8,
        FAIL    = 4'd9
    } state_t;

    function automatic logic [3:0] first_lane(input logic [LANES:0] flags);
        logic [3:0] lane;
        lane = '0;
        for (int l = LANES; l >= 0; l--)
            if (flags[l])
                lane = 4'(l);
        return lane;
    endfunction

    state_t      state;
    logic [19:0] timer;
    logic [19:0] limit;
    logic        timed_out;
    logic [15:0] phase_count;
    logic        phase;

    logic [5:0]       advances [LANES];
    logic [LANES-1:0] clock_dead;
    logic [2:0]       quiet [LANES];
    logic [LANES-1:0] clock_lost;
    logic [4:0]       slip_try;
    logic [4:0]       slip_found [LANES];
    logic [LANES-1:0] aligned;
    logic [LANES-1:0] matching;
    logic [LANES-1:0] check_failed;
    logic [LANES-1:0] lane_errors;
    logic             check_window;
    logic             check_late;
    logic [15:0]      settle_words;
    logic [15:0]      slip_wait;

    // failure summaries
    logic [LANES-1:0]   offset_pinned_lane;
    logic [LANES-1:0]   offset_stalled_lane;
    logic [LANES-1:0]   train_none;
    logic [LANES-1:0]   train_bad;
    logic [LANES-1:0]   lock_lost;
    logic               pinned_slicer;
    logic               stalled_slicer;
    logic               first_bad_none;

    always_comb begin
        for (int l = 0; l < LANES; l++) begin
            offset_pinned_lane[l] = offset_pinned[2 * l] || offset_pinned[2 * l + 1];
            offset_stalled_lane[l] = offset_stalled[2 * l] || offset_stalled[2 * l + 1];
            train_none[l] = train_width[7 * l +: 7] == '0;
            train_bad[l] = train_none[l] || train_cut[l];
            lane_errors[l] = check_errors[6 * l +: 6] != '0 || check_stuck[l] || !rx_valid[l];
            lock_lost[l] = check_stuck[l] || !rx_valid[l];
            clock_dead[l] = advances[l] < 6'(CLOCK_WINDOW - 2);
            clock_lost[l] = quiet[l] == 3'(QUIET_WORDS) || rx_underflow[l];
            matching[l] = rx_valid[l] && rx_aligned[l];
        end

        // lowest failing lane's slicer and training result
        pinned_slicer = 1'b0;
        stalled_slicer = 1'b0;
        first_bad_none = 1'b0;
        for (int l = LANES - 1; l >= 0; l--) begin
            if (offset_pinned_lane[l])
                pinned_slicer = !offset_pinned[2 * l];
            if (offset_stalled_lane[l])
                stalled_slicer = !offset_stalled[2 * l];
            if (train_bad[l])
                first_bad_none = train_none[l];
        end
    end

    // step limits in cycles, generous against the step's own length
    always_comb begin
        case (state)
            DUTY: limit = 20'(({12'd0, settle_cycles} + 20'd36) << 6) + 20'd256;
            OFFSET: limit = 20'(({12'd0, ignore_words} + {12'd0, average_words} + 20'd4) << 7) + 20'd256;
            TRAIN: limit = 20'(({12'd0, ignore_words} + {12'd0, dwell_words} + 20'd6) << 9) + 20'd256;
            ALIGN: limit = 20'(({12'd0, ignore_words} + 20'd8) << 5) + 20'd256;
            CHECK: limit = {4'd0, settle_words} + {4'd0, check_words} + 20'd256;
            default: limit = '1;
        endcase
    end

    assign timed_out = timer >= limit;
    assign settle_words = {8'd0, ignore_words} + 16'(PATTERN_WORDS);
    assign slip_wait = slip_try == '0 ? settle_words : {8'd0, ignore_words};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= START;
            timer <= '0;
            phase_count <= '0;
            phase <= 1'b0;
            duty_start <= 1'b0;
            offset_start <= 1'b0;
            train_start <= 1'b0;
            slip_try <= '0;
            aligned <= '0;
            check_failed <= '0;
            check_late <= 1'b0;
            cause <= '0;
            cause_lane <= '0;
            cause_slicer <= 1'b0;
            for (int l = 0; l < LANES; l++) begin
                advances[l] <= '0;
                slip_found[l] <= '0;
                quiet[l] <= '0;
            end
        end else begin
            // receive clock watchdog: words since each lane's write pointer last moved
            for (int l = 0; l < LANES; l++) begin
                if (rx_advance[l])
                    quiet[l] <= '0;
                else if (quiet[l] != 3'(QUIET_WORDS))
                    quiet[l] <= quiet[l] + 3'd1;
            end

            duty_start <= 1'b0;
            offset_start <= 1'b0;
            train_start <= 1'b0;
            timer <= timer + 20'd1;
            phase_count <= phase_count + 16'd1;
            check_late <= check_window;
            if (check_late)
                check_failed <= check_failed | lane_errors;

            case (state)
                START: begin
                    state <= BIAS;
                    timer <= '0;
                    phase_count <= '0;
                    slip_try <= '0;
                    aligned <= '0;
                end

                BIAS: begin
                    if (phase_count >= bias_wait) begin
                        state <= DUTY;
                        duty_start <= 1'b1;
                        timer <= '0;
                    end
                end

                DUTY: begin
                    if (!duty_start && &duty_done) begin
                        timer <= '0;
                        phase_count <= '0;
                        phase <= 1'b0;
                        if (|duty_pinned) begin
                            state <= FAIL;
                            cause <= CAUSE_DUTY;
                            cause_lane <= first_lane(duty_pinned);
                        end else if (|duty_stalled) begin
                            state <= FAIL;
                            cause <= CAUSE_TIMEOUT;
                            cause_lane <= first_lane(duty_stalled);
                        end else begin
                            state <= RXCLOCK;
                        end
                    end else if (timed_out) begin
                        state <= FAIL;
                        cause <= CAUSE_TIMEOUT;
                        cause_lane <= first_lane(~duty_done);
                    end
                end

                // We count write pointer moves over a window after a short wait. A lane whose
                // pointer stands still has no receive clock, and if every lane stands still the
                // forwarded clock itself is dead.
                RXCLOCK: begin
                    if (!phase) begin
                        for (int l = 0; l < LANES; l++)
                            advances[l] <= '0;
                        if (phase_count == 16'(CLOCK_WAIT - 1)) begin
                            phase <= 1'b1;
                            phase_count <= '0;
                        end
                    end else begin
                        for (int l = 0; l < LANES; l++)
                            advances[l] <= advances[l] + 6'(rx_advance[l]);
                        if (phase_count == 16'(CLOCK_WINDOW)) begin
                            timer <= '0;
                            phase_count <= '0;
                            phase <= 1'b0;
                            if (&clock_dead) begin
                                state <= FAIL;
                                cause <= CAUSE_RX_CLOCK;
                                cause_lane <= 4'(LANES);
                            end else if (|clock_dead) begin
                                state <= FAIL;
                                cause <= CAUSE_RX_CLOCK;
                                cause_lane <= first_lane({1'b0, clock_dead});
                            end else begin
                                state <= OFFSET;
                                offset_start <= 1'b1;
                            end
                        end
                    end
                end

                OFFSET: begin
                    if (!offset_start && &offset_done) begin
                        timer <= '0;
                        if (|offset_pinned) begin
                            state <= FAIL;
                            cause <= CAUSE_OFFSET;
                            cause_lane <= first_lane({1'b0, offset_pinned_lane});
                            cause_slicer <= pinned_slicer;
                        end else if (|offset_stalled) begin
                            state <= FAIL;
                            cause <= CAUSE_TIMEOUT;
                            cause_lane <= first_lane({1'b0, offset_stalled_lane});
                            cause_slicer <= stalled_slicer;
                        end else begin
                            state <= TRAIN;
                            train_start <= 1'b1;
                        end
                    end else if (timed_out) begin
                        state <= FAIL;
                        cause <= CAUSE_TIMEOUT;
                        cause_lane <= first_lane({1'b0, ~offset_done[0 +: LANES]});
                    end
                end

                TRAIN: begin
                    if (!train_start && &train_done) begin
                        timer <= '0;
                        phase_count <= '0;
                        slip_try <= '0;
                        aligned <= '0;
                        if (|train_bad) begin
                            state <= FAIL;
                            cause_lane <= first_lane({1'b0, train_bad});
                            cause <= first_bad_none ? CAUSE_NO_PASS : CAUSE_CUT_OFF;
                        end else begin
                            state <= ALIGN;
                            phase <= 1'b0;
                        end
                    end else if (timed_out) begin
                        state <= FAIL;
                        cause <= CAUSE_TIMEOUT;
                        cause_lane <= first_lane({1'b0, ~train_done});
                    end
                end

                // Each slip is held for the receive latency, then a lane that sees the alignment
                // word in ALIGN_COMPARES words in a row keeps that slip.
                ALIGN: begin
                    if (!phase) begin
                        if (phase_count >= slip_wait) begin
                            phase <= 1'b1;
                            phase_count <= '0;
                            check_failed <= '0;
                        end
                    end else begin
                        check_failed <= check_failed | ~matching;
                        if (phase_count == 16'(ALIGN_COMPARES - 1)) begin
                            phase <= 1'b0;
                            phase_count <= '0;
                            for (int l = 0; l < LANES; l++) begin
                                if (!aligned[l] && !check_failed[l] && matching[l]) begin
                                    aligned[l] <= 1'b1;
                                    slip_found[l] <= slip_try;
                                end
                            end
                            if (&(aligned | (~check_failed & matching))) begin
                                state <= CHECK;
                                timer <= '0;
                            end else if (slip_try == 5'd31) begin
                                state <= FAIL;
                                cause <= CAUSE_ALIGN;
                                cause_lane <= first_lane({1'b0, ~(aligned | (~check_failed & matching))});
                            end else begin
                                slip_try <= slip_try + 5'd1;
                            end
                        end
                    end
                    if (timed_out) begin
                        state <= FAIL;
                        cause <= CAUSE_TIMEOUT;
                        cause_lane <= first_lane({1'b0, ~aligned});
                    end
                end

                CHECK: begin
                    if (phase_count == settle_words)
                        check_failed <= '0;
                    if (phase_count == settle_words + check_words + 16'd2) begin
                        timer <= '0;
                        if (|check_failed) begin
                            state <= FAIL;
                            cause <= CAUSE_PRBS;
                            cause_lane <= first_lane({1'b0, check_failed});
                        end else begin
                            state <= LINK;
                        end
                    end else if (timed_out) begin
                        state <= FAIL;
                        cause <= CAUSE_TIMEOUT;
                        cause_lane <= '0;
                    end
                end

                LINK: begin
                    if (|lock_lost) begin
                        state <= FAIL;
                        cause <= CAUSE_LOCK;
                        cause_lane <= first_lane({1'b0, lock_lost});
                    end
                end

                default: ;
            endcase

            // a FIFO overrun from the receive clock check onwards ends the bring-up or the link
            if (state >= RXCLOCK && state <= LINK && |rx_overflow) begin
                state <= FAIL;
                cause <= CAUSE_OVERFLOW;
                cause_lane <= first_lane({1'b0, rx_overflow});
                cause_slicer <= 1'b0;
            end

            // A receive clock lost after its check takes precedence over every other cause, and
            // names the clock lane when no lane has one left. The lanes see a dead clock lane up
            // to a word apart through their synchronisers, so a lane that has stopped advancing
            // but not tripped yet counts as lost too.
            if (state > RXCLOCK && state <= LINK && |clock_lost) begin
                state <= FAIL;
                cause <= CAUSE_RX_CLOCK;
                cause_lane <= &(clock_lost | ~rx_advance) ? 4'(LANES) : first_lane({1'b0, clock_lost});
                cause_slicer <= 1'b0;
            end

            if (restart) begin
                state <= START;
                cause <= '0;
                cause_lane <= '0;
                cause_slicer <= 1'b0;
            end
        end
    end

    // outputs of the step
    assign check_window = state == CHECK && phase_count > settle_words
                          && phase_count <= settle_words + check_words;
    assign check_seed = state == CHECK && phase_count <= settle_words;
    assign counting = check_late || state == LINK;
    assign drv_en = state != START;
    assign cal = state == OFFSET;
    assign link_up = state == LINK;
    assign step = state;

    always_comb begin
        case (state)
            DUTY: pattern = PATTERN_CLOCK;
            ALIGN: pattern = PATTERN_ALIGN;
            default: pattern = prbs15 ? PATTERN_PRBS15 : PATTERN_PRBS7;
        endcase
    end

    for (genvar l = 0; l < LANES; l++) begin : lane_slip
        assign slip[5 * l +: 5] = aligned[l] ? slip_found[l] : slip_try;
    end

`ifndef SYNTHESIS
    always @(posedge clk or negedge rst_n) begin
        if (rst_n) begin
            assert (state <= FAIL) else $error("ctrl_seq: illegal state %0d", state);
            assert ((state == FAIL) == (cause != '0))
                else $error("ctrl_seq: cause %0d in step %0d", cause, state);
            assert (cause_lane <= 4'(LANES)) else $error("ctrl_seq: cause lane %0d", cause_lane);
        end
    end
`endif

endmodule
