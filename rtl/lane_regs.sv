// One data lane's share of the register block: its code overrides, its error count, its copy of
// the transmit word and the timing settings, and its part of the read data. The top decodes the
// bus into this lane's write strobes and read select, so the block holds no lane number. The top
// keeps a copy of the settings too, written on the same strobes, for its sequencer and the read
// data. The read word is zero unless the lane is selected, and the top ORs the lanes' words
// together.
module lane_regs (
    input  logic        clk,
    input  logic        rst_n,

    // writes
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

    // reads
    input  logic        read_select,
    input  logic [1:0]  read_page,
    output logic [31:0] read_word,

    // trained codes and results
    input  logic [4:0]  duty_code,
    input  logic [2:0]  post_trained,
    input  logic [5:0]  deskew_trained,
    input  logic [5:0]  rise_trained,
    input  logic [5:0]  fall_trained,
    input  logic [4:0]  sequencer_slip,
    input  logic [6:0]  window_width,
    input  logic [5:0]  check_errors,

    // settings
    output logic [31:0] tx_word,
    output logic [7:0]  ignore_words,
    output logic [7:0]  dwell_words,
    output logic [7:0]  average_words,
    output logic [7:0]  settle_cycles,

    // codes as applied
    output logic        tx_override,
    output logic        rx_override,
    output logic [4:0]  dcc_code,
    output logic [2:0]  post_code,
    output logic [5:0]  deskew_code,
    output logic [5:0]  trim_rise,
    output logic [5:0]  trim_fall,
    output logic [4:0]  slip
);

    localparam logic [1:0] READ_TX_CODES = 2'd0;
    localparam logic [1:0] READ_RX_CODES = 2'd1;
    localparam logic [1:0] READ_ERRORS = 2'd2;

    logic [4:0]  dcc_forced;
    logic [2:0]  post_forced;
    logic [5:0]  deskew_forced;
    logic [5:0]  rise_forced;
    logic [5:0]  fall_forced;
    logic [4:0]  slip_forced;
    logic [31:0] errors;
    logic [32:0] sum;

    // settings, as the top's register block holds them
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tx_word <= '0;
            ignore_words <= ctrl_defaults::IGNORE_WORDS;
            dwell_words <= ctrl_defaults::DWELL_WORDS;
            average_words <= ctrl_defaults::AVERAGE_WORDS;
            settle_cycles <= ctrl_defaults::SETTLE_CYCLES;
        end else begin
            if (tx_word_write)
                tx_word <= write_data;
            if (timing_write) begin
                ignore_words <= write_data[7:0];
                dwell_words <= write_data[15:8];
                average_words <= write_data[23:16];
                settle_cycles <= write_data[31:24];
            end
        end
    end

    // overrides, with the fields where the bus word has them
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tx_override <= 1'b0;
            rx_override <= 1'b0;
            dcc_forced <= 5'd16;
            post_forced <= '0;
            deskew_forced <= 6'd32;
            rise_forced <= 6'd32;
            fall_forced <= 6'd32;
            slip_forced <= '0;
        end else begin
            if (override_write) begin
                tx_override <= tx_override_value;
                rx_override <= rx_override_value;
            end
            if (tx_write) begin
                tx_override <= 1'b1;
                dcc_forced <= write_data[4:0];
                post_forced <= write_data[10:8];
            end
            if (rx_write) begin
                rx_override <= 1'b1;
                deskew_forced <= write_data[5:0];
                rise_forced <= write_data[13:8];
                fall_forced <= write_data[21:16];
                slip_forced <= write_data[28:24];
            end
        end
    end

    assign dcc_code = tx_override ? dcc_forced : duty_code;
    assign post_code = tx_override ? post_forced : post_trained;
    assign deskew_code = rx_override ? deskew_forced : deskew_trained;
    assign trim_rise = rx_override ? rise_forced : rise_trained;
    assign trim_fall = rx_override ? fall_forced : fall_trained;
    assign slip = rx_override ? slip_forced : sequencer_slip;

    // error count, saturating
    assign sum = {1'b0, errors} + {27'd0, check_errors};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            errors <= '0;
        else if (errors_clear)
            errors <= '0;
        else if (counting)
            errors <= sum[32] ? '1 : sum[31:0];
    end

    // read word
    always_comb begin
        read_word = '0;
        if (read_select) begin
            case (read_page)
                READ_TX_CODES: read_word = {21'd0, post_code, 3'd0, dcc_code};
                READ_RX_CODES: read_word = {3'd0, slip, 2'd0, trim_fall, 2'd0, trim_rise, 2'd0, deskew_code};
                READ_ERRORS: read_word = errors;
                default: read_word = {25'd0, window_width};
            endcase
        end
    end

endmodule
