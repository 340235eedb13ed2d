// Lane controller: eight data lanes, the clock lane, the register block and the sequencer.
// Each data lane (ctrl_lane) has its gearbox, deserialiser, PRBS checker, duty loop, two offset
// loops, post and deskew training, code overrides and error count, so its codes leave from its
// own block. Only the clock lane's duty loop and override stay here. Codes from a register write
// replace the trained ones.
module ctrl_top #(
    parameter int LANES = 8,
    // det = 1 steps the corrector code up, because the final mux duty falls as the code rises
    parameter bit DUTY_DET_STEPS_UP = 1'b1
) (
    input  logic                   ck_word,
    input  logic                   rst_n,
    input  logic [3:0]             ck_phase,
    output logic [8*LANES-1:0]     tx_stream,
    input  logic [LANES-1:0]       ck2,
    input  logic [8*LANES-1:0]     rx_stream,
    input  logic [LANES:0]         det,
    output logic [5*(LANES+1)-1:0] dcc_code,
    output logic [3*LANES-1:0]     post_code,
    output logic [6*LANES-1:0]     deskew_code,
    output logic [6*LANES-1:0]     trim_rise,
    output logic [6*LANES-1:0]     trim_fall,
    output logic [LANES-1:0]       cal,
    output logic                   drv_en,
    input  logic [7:0]             reg_addr,
    input  logic [31:0]            reg_wdata,
    input  logic                   reg_write,
    output logic [31:0]            reg_rdata,
    output logic                   link_up,
    output logic [3:0]             cause,
    output logic [3:0]             cause_lane,
    output logic                   cause_slicer
);

    // reset release on ck_word
    logic [1:0] reset_pipe;
    logic       rst_word_n;

    always_ff @(posedge ck_word or negedge rst_n) begin
        if (!rst_n)
            reset_pipe <= '0;
        else
            reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign rst_word_n = reset_pipe[1];

    // reset release into the phase domains
    // One retiming flop a hop, on paths of at least 250 ps: ck_word to ck0, ck0 to ck180 and ck270,
    // ck180 to ck90. Every phase then leaves reset on a fixed edge after ck_word, whatever the
    // instant of rst_n, so the gearbox's slot counts start on the same word after every reset.
    // The hops use their own flops, and each domain's reset comes from one more flop behind its
    // hop, so no hop drives a reset tree.
    logic phase_release;
    logic hop_ck0;
    logic hop_ck90;
    logic hop_ck180;
    logic hop_ck270;
    logic rst_ck0_n;
    logic rst_ck90_n;
    logic rst_ck180_n;
    logic rst_ck270_n;

    always_ff @(posedge ck_word or negedge rst_word_n) begin
        if (!rst_word_n)
            phase_release <= 1'b0;
        else
            phase_release <= 1'b1;
    end

    always_ff @(posedge ck_phase[0] or negedge rst_n) begin
        if (!rst_n) begin
            hop_ck0 <= 1'b0;
            rst_ck0_n <= 1'b0;
        end else begin
            hop_ck0 <= phase_release;
            rst_ck0_n <= hop_ck0;
        end
    end

    always_ff @(posedge ck_phase[2] or negedge rst_n) begin
        if (!rst_n) begin
            hop_ck180 <= 1'b0;
            rst_ck180_n <= 1'b0;
        end else begin
            hop_ck180 <= hop_ck0;
            rst_ck180_n <= hop_ck180;
        end
    end

    always_ff @(posedge ck_phase[3] or negedge rst_n) begin
        if (!rst_n) begin
            hop_ck270 <= 1'b0;
            rst_ck270_n <= 1'b0;
        end else begin
            hop_ck270 <= hop_ck0;
            rst_ck270_n <= hop_ck270;
        end
    end

    always_ff @(posedge ck_phase[1] or negedge rst_n) begin
        if (!rst_n) begin
            hop_ck90 <= 1'b0;
            rst_ck90_n <= 1'b0;
        end else begin
            hop_ck90 <= hop_ck180;
            rst_ck90_n <= hop_ck90;
        end
    end

    // settings
    logic                   restart;
    logic                   prbs15;
    logic                   duty_steps_up;
    logic                   pattern_force;
    logic [2:0]             forced_pattern;
    logic [15:0]            bias_wait;
    logic [7:0]             ignore_words;
    logic [7:0]             dwell_words;
    logic [7:0]             average_words;
    logic [7:0]             settle_cycles;
    logic [15:0]            check_words;
    logic                   clock_override;
    logic [4:0]             clock_dcc_forced;
    logic [4:0]             clock_duty_code;

    // lane register strobes and reads
    logic [LANES-1:0]       tx_write;
    logic [LANES-1:0]       rx_write;
    logic                   override_write;
    logic                   tx_word_write;
    logic                   timing_write;
    logic [LANES-1:0]       errors_clear;
    logic [LANES-1:0]       read_select;
    logic [1:0]             read_page;
    logic [32*LANES-1:0]    lane_words;
    logic [LANES-1:0]       tx_override;
    logic [LANES-1:0]       rx_override;

    // sequencer
    logic                   seq_cal;
    logic [2:0]             seq_pattern;
    logic [2:0]             pattern;
    logic                   duty_start;
    logic                   offset_start;
    logic                   train_start;
    logic                   check_seed;
    logic                   counting;
    logic [5*LANES-1:0]     seq_slip;
    logic [3:0]             step;

    // lane results
    logic [LANES:0]         duty_done;
    logic [LANES:0]         duty_pinned;
    logic [LANES:0]         duty_stalled;
    logic [LANES-1:0]       rx_advance;
    logic [LANES-1:0]       rx_overflow;
    logic [LANES-1:0]       rx_underflow;
    logic [LANES-1:0]       rx_valid;
    logic [LANES-1:0]       rx_aligned;
    logic [2*LANES-1:0]     offset_done;
    logic [2*LANES-1:0]     offset_pinned;
    logic [2*LANES-1:0]     offset_stalled;
    logic [LANES-1:0]       train_done;
    logic [7*LANES-1:0]     train_width;
    logic [LANES-1:0]       train_cut;
    logic [6*LANES-1:0]     check_errors;
    logic [LANES-1:0]       check_stuck;

    assign pattern = pattern_force ? forced_pattern : seq_pattern;

    ctrl_regs #(
        .LANES(LANES),
        .DUTY_DET_STEPS_UP(DUTY_DET_STEPS_UP)
    ) regs (
        .clk             (ck_word),
        .rst_n           (rst_word_n),
        .reg_addr        (reg_addr),
        .reg_wdata       (reg_wdata),
        .reg_write       (reg_write),
        .reg_rdata       (reg_rdata),
        .restart         (restart),
        .prbs15          (prbs15),
        .duty_steps_up   (duty_steps_up),
        .pattern_force   (pattern_force),
        .forced_pattern  (forced_pattern),
        .bias_wait       (bias_wait),
        .ignore_words    (ignore_words),
        .dwell_words     (dwell_words),
        .average_words   (average_words),
        .settle_cycles   (settle_cycles),
        .check_words     (check_words),
        .clock_override  (clock_override),
        .clock_dcc_forced(clock_dcc_forced),
        .clock_dcc_code  (dcc_code[5 * LANES +: 5]),
        .tx_write        (tx_write),
        .rx_write        (rx_write),
        .override_write  (override_write),
        .tx_word_write   (tx_word_write),
        .timing_write    (timing_write),
        .errors_clear    (errors_clear),
        .read_select     (read_select),
        .read_page       (read_page),
        .lane_words      (lane_words),
        .tx_override     (tx_override),
        .rx_override     (rx_override),
        .link_up         (link_up),
        .step            (step),
        .cause           (cause),
        .cause_lane      (cause_lane),
        .cause_slicer    (cause_slicer),
        .overflow        (rx_overflow),
        .underflow       (rx_underflow),
        .duty_pinned     (duty_pinned),
        .offset_pinned   (offset_pinned)
    );

    ctrl_seq #(
        .LANES(LANES)
    ) seq (
        .clk           (ck_word),
        .rst_n         (rst_word_n),
        .restart       (restart),
        .bias_wait     (bias_wait),
        .ignore_words  (ignore_words),
        .dwell_words   (dwell_words),
        .average_words (average_words),
        .settle_cycles (settle_cycles),
        .check_words   (check_words),
        .prbs15        (prbs15),
        .duty_done     (duty_done),
        .duty_pinned   (duty_pinned),
        .duty_stalled  (duty_stalled),
        .rx_advance    (rx_advance),
        .rx_overflow   (rx_overflow),
        .rx_underflow  (rx_underflow),
        .rx_valid      (rx_valid),
        .rx_aligned    (rx_aligned),
        .offset_done   (offset_done),
        .offset_pinned (offset_pinned),
        .offset_stalled(offset_stalled),
        .train_done    (train_done),
        .train_width   (train_width),
        .train_cut     (train_cut),
        .check_errors  (check_errors),
        .check_stuck   (check_stuck),
        .drv_en        (drv_en),
        .cal           (seq_cal),
        .pattern       (seq_pattern),
        .duty_start    (duty_start),
        .offset_start  (offset_start),
        .train_start   (train_start),
        .check_seed    (check_seed),
        .counting      (counting),
        .slip          (seq_slip),
        .step          (step),
        .link_up       (link_up),
        .cause         (cause),
        .cause_lane    (cause_lane),
        .cause_slicer  (cause_slicer)
    );

    // the clock lane's duty loop
    duty_loop clock_corrector (
        .clk          (ck_word),
        .rst_n        (rst_word_n),
        .start        (duty_start),
        .det          (det[LANES]),
        .det_steps_up (duty_steps_up),
        .settle_cycles(settle_cycles),
        .code         (clock_duty_code),
        .done         (duty_done[LANES]),
        .pinned       (duty_pinned[LANES]),
        .stalled      (duty_stalled[LANES])
    );

    assign dcc_code[5 * LANES +: 5] = clock_override ? clock_dcc_forced : clock_duty_code;

    for (genvar l = 0; l < LANES; l++) begin : lane
        // Each lane's seed is its own, so neighbouring lanes never send the same bits. The lane
        // is one hardened block, so it takes no parameter.
        ctrl_lane slice (
            .ck_word          (ck_word),
            .rst_n            (rst_word_n),
            .ck_phase         (ck_phase),
            .rst_phase_n      ({rst_ck270_n, rst_ck180_n, rst_ck90_n, rst_ck0_n}),
            .seed             (15'h7fff - 15'(1021 * l)),
            .pattern          (pattern),
            .tx_stream        (tx_stream[8 * l +: 8]),
            .ck2              (ck2[l]),
            .rx_stream        (rx_stream[8 * l +: 8]),
            .sequencer_slip   (seq_slip[5 * l +: 5]),
            .rx_aligned       (rx_aligned[l]),
            .rx_valid         (rx_valid[l]),
            .rx_advance       (rx_advance[l]),
            .rx_overflow      (rx_overflow[l]),
            .rx_underflow     (rx_underflow[l]),
            .det              (det[l]),
            .duty_start       (duty_start),
            .duty_steps_up    (duty_steps_up),
            .duty_done        (duty_done[l]),
            .duty_pinned      (duty_pinned[l]),
            .duty_stalled     (duty_stalled[l]),
            .prbs15           (prbs15),
            .check_seed       (check_seed),
            .offset_start     (offset_start),
            .train_start      (train_start),
            .check_errors     (check_errors[6 * l +: 6]),
            .check_stuck      (check_stuck[l]),
            .offset_done      (offset_done[2 * l +: 2]),
            .offset_pinned    (offset_pinned[2 * l +: 2]),
            .offset_stalled   (offset_stalled[2 * l +: 2]),
            .train_done       (train_done[l]),
            .train_width      (train_width[7 * l +: 7]),
            .train_cut        (train_cut[l]),
            .tx_write         (tx_write[l]),
            .rx_write         (rx_write[l]),
            .override_write   (override_write),
            .tx_override_value(reg_wdata[l]),
            .rx_override_value(reg_wdata[16 + l]),
            .tx_word_write    (tx_word_write),
            .timing_write     (timing_write),
            .write_data       (reg_wdata),
            .errors_clear     (errors_clear[l]),
            .counting         (counting),
            .read_select      (read_select[l]),
            .read_page        (read_page),
            .read_word        (lane_words[32 * l +: 32]),
            .tx_override      (tx_override[l]),
            .rx_override      (rx_override[l]),
            .dcc_code         (dcc_code[5 * l +: 5]),
            .post_code        (post_code[3 * l +: 3]),
            .deskew_code      (deskew_code[6 * l +: 6]),
            .trim_rise        (trim_rise[6 * l +: 6]),
            .trim_fall        (trim_fall[6 * l +: 6])
        );

        assign cal[l] = seq_cal;
    end

`ifndef SYNTHESIS
    // outputs known once reset has been released
    logic settled;

    always_ff @(posedge ck_word or negedge rst_word_n) begin
        if (!rst_word_n)
            settled <= 1'b0;
        else
            settled <= 1'b1;
    end

    // Icarus misreads $isunknown of a wide concatenation, so the outputs are gathered first.
    logic [8*LANES+5*(LANES+1)+22*LANES+42:0] output_bits;

    assign output_bits = {tx_stream, dcc_code, post_code, deskew_code, trim_rise, trim_fall, cal,
                          drv_en, reg_rdata, link_up, cause, cause_lane, cause_slicer};

    always @(posedge ck_word or negedge rst_word_n) begin
        if (rst_word_n && settled) begin
            assert (!$isunknown(output_bits)) else $error("ctrl_top: unknown output after reset");
            assert (!link_up || cause == '0) else $error("ctrl_top: cause %0d while linked", cause);
        end
    end
`endif

endmodule
