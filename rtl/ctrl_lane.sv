// One data lane of the controller: gearbox, deserialiser, PRBS checker, duty loop, two offset
// loops, the post and deskew training, and the lane's code overrides and error count. The layout
// hardens it once and places it eight times beside the lane's analog blocks, so nothing in it
// depends on the lane's number: the PRBS seed comes in on a port that the top ties, and the top
// decodes the register bus into this lane's strobes.
module ctrl_lane (
    // word clock and its reset, released on ck_word
    input  logic        ck_word,
    input  logic        rst_n,

    // transmit: the four phases, their resets, and the streams to the tx_mux4s
    input  logic [3:0]  ck_phase,
    input  logic [3:0]  rst_phase_n,
    input  logic [14:0] seed,
    input  logic [2:0]  pattern,
    output logic [7:0]  tx_stream,

    // receive: the streams from rx_demux on this lane's ck2
    input  logic        ck2,
    input  logic [7:0]  rx_stream,
    input  logic [4:0]  sequencer_slip,
    output logic        rx_aligned,
    output logic        rx_valid,
    output logic        rx_advance,
    output logic        rx_overflow,
    output logic        rx_underflow,

    // duty loop on the lane's detector, asynchronous to ck_word
    input  logic        det,
    input  logic        duty_start,
    input  logic        duty_steps_up,
    output logic        duty_done,
    output logic        duty_pinned,
    output logic        duty_stalled,

    // sequencer steps and settings
    input  logic        prbs15,
    input  logic        check_seed,
    input  logic        offset_start,
    input  logic        train_start,

    // results: rising then falling slicer for the offset loops
    output logic [5:0]  check_errors,
    output logic        check_stuck,
    output logic [1:0]  offset_done,
    output logic [1:0]  offset_pinned,
    output logic [1:0]  offset_stalled,
    output logic        train_done,
    output logic [6:0]  train_width,
    output logic        train_cut,

    // register writes and reads, decoded by the top, with the bus's write data
    input  logic        tx_write,
    input  logic        rx_write,
    input  logic        override_write,
    input  logic        tx_override_value,
    input  logic        rx_override_value,
    input  logic        tx_word_write,
    input  logic        timing_write,
    input  logic [31:0] write_data,
    input  logic        errors_clear,
    input  logic        counting,
    input  logic        read_select,
    input  logic [1:0]  read_page,
    output logic [31:0] read_word,
    output logic        tx_override,
    output logic        rx_override,

    // codes as applied, to the lane's analog blocks
    output logic [4:0]  dcc_code,
    output logic [2:0]  post_code,
    output logic [5:0]  deskew_code,
    output logic [5:0]  trim_rise,
    output logic [5:0]  trim_fall
);

    logic [31:0] tx_word;
    logic [7:0]  ignore_words;
    logic [7:0]  dwell_words;
    logic [7:0]  average_words;
    logic [7:0]  settle_cycles;
    logic [31:0] rx_word;
    logic [15:0] rise_decisions;
    logic [15:0] fall_decisions;
    logic        train_seed;
    logic        sweep_start;
    logic        sweep_done;
    logic [5:0]  sweep_centre;
    logic [6:0]  sweep_width;
    logic        sweep_cut;
    logic        deskew_preset;
    logic [5:0]  deskew_best;
    logic [4:0]  slip;
    logic [4:0]  duty_code;
    logic [5:0]  rise_code;
    logic [5:0]  fall_code;
    logic [5:0]  deskew_trained;
    logic [2:0]  post_trained;

    // The gearbox's own align word is the one that rx_aligned compares against below.
    tx_gearbox gearbox (
        .ck_word    (ck_word),
        .rst_n      (rst_n),
        .seed       (seed),
        .ck_phase   (ck_phase),
        .rst_phase_n(rst_phase_n),
        .pattern    (pattern),
        .reg_word   (tx_word),
        .stream     (tx_stream)
    );

    rx_deser deser (
        .rst_n    (rst_n),
        .ck2      (ck2),
        .stream   (rx_stream),
        .slip     (slip),
        .ck_word  (ck_word),
        .word     (rx_word),
        .valid    (rx_valid),
        .advance  (rx_advance),
        .overflow (rx_overflow),
        .underflow(rx_underflow)
    );

    prbs_chk prbs_check (
        .clk   (ck_word),
        .rst_n (rst_n),
        .prbs15(prbs15),
        .seed  (train_seed || check_seed),
        .valid (rx_valid),
        .word  (rx_word),
        .errors(check_errors),
        .stuck (check_stuck)
    );

    // The word is the one that the gearbox sends in its align pattern. The sequencer takes this
    // flag and not the word, so no word crosses the top.
    assign rx_aligned = rx_word == gearbox.ALIGN_WORD;

    // An odd slip moves the rising slicer's bits to the odd word positions.
    function automatic logic [15:0] every_other(input logic [31:0] word, input logic odd);
        for (int i = 0; i < 16; i++)
            every_other[i] = word[2 * i + int'(odd)];
    endfunction

    assign rise_decisions = every_other(rx_word, slip[0]);
    assign fall_decisions = every_other(rx_word, !slip[0]);

    offset_cal rise_loop (
        .clk          (ck_word),
        .rst_n        (rst_n),
        .start        (offset_start),
        .valid        (rx_valid),
        .decisions    (rise_decisions),
        .ignore_words (ignore_words),
        .average_words(average_words),
        .code         (rise_code),
        .done         (offset_done[0]),
        .pinned       (offset_pinned[0]),
        .stalled      (offset_stalled[0])
    );

    offset_cal fall_loop (
        .clk          (ck_word),
        .rst_n        (rst_n),
        .start        (offset_start),
        .valid        (rx_valid),
        .decisions    (fall_decisions),
        .ignore_words (ignore_words),
        .average_words(average_words),
        .code         (fall_code),
        .done         (offset_done[1]),
        .pinned       (offset_pinned[1]),
        .stalled      (offset_stalled[1])
    );

    deskew_train deskew (
        .clk         (ck_word),
        .rst_n       (rst_n),
        .start       (sweep_start),
        .preset      (deskew_preset),
        .preset_code (deskew_best),
        .ignore_words(ignore_words),
        .dwell_words (dwell_words),
        .valid       (rx_valid),
        .errors      (check_errors),
        .stuck       (check_stuck),
        .seed        (train_seed),
        .code        (deskew_trained),
        .done        (sweep_done),
        .centre      (sweep_centre),
        .width       (sweep_width),
        .cut_off     (sweep_cut)
    );

    post_train post (
        .clk          (ck_word),
        .rst_n        (rst_n),
        .start        (train_start),
        .sweep_done   (sweep_done),
        .sweep_centre (sweep_centre),
        .sweep_width  (sweep_width),
        .sweep_cut    (sweep_cut),
        .sweep_start  (sweep_start),
        .deskew_preset(deskew_preset),
        .deskew_code  (deskew_best),
        .post_code    (post_trained),
        .done         (train_done),
        .width        (train_width),
        .cut_off      (train_cut)
    );

    duty_loop corrector (
        .clk          (ck_word),
        .rst_n        (rst_n),
        .start        (duty_start),
        .det          (det),
        .det_steps_up (duty_steps_up),
        .settle_cycles(settle_cycles),
        .code         (duty_code),
        .done         (duty_done),
        .pinned       (duty_pinned),
        .stalled      (duty_stalled)
    );

    lane_regs registers (
        .clk              (ck_word),
        .rst_n            (rst_n),
        .tx_write         (tx_write),
        .rx_write         (rx_write),
        .override_write   (override_write),
        .tx_override_value(tx_override_value),
        .rx_override_value(rx_override_value),
        .tx_word_write    (tx_word_write),
        .timing_write     (timing_write),
        .write_data       (write_data),
        .errors_clear     (errors_clear),
        .counting         (counting),
        .read_select      (read_select),
        .read_page        (read_page),
        .read_word        (read_word),
        .duty_code        (duty_code),
        .post_trained     (post_trained),
        .deskew_trained   (deskew_trained),
        .rise_trained     (rise_code),
        .fall_trained     (fall_code),
        .sequencer_slip   (sequencer_slip),
        .window_width     (train_width),
        .check_errors     (check_errors),
        .tx_word          (tx_word),
        .ignore_words     (ignore_words),
        .dwell_words      (dwell_words),
        .average_words    (average_words),
        .settle_cycles    (settle_cycles),
        .tx_override      (tx_override),
        .rx_override      (rx_override),
        .dcc_code         (dcc_code),
        .post_code        (post_code),
        .deskew_code      (deskew_code),
        .trim_rise        (trim_rise),
        .trim_fall        (trim_fall),
        .slip             (slip)
    );

endmodule
