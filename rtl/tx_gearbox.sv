// Transmit gearbox: one 32-bit word a ck_word cycle to eight 2 Gb/s streams.
// Stream s carries word bits 2*(s mod 4) + s/4 + 8k, k = 0..3 in time order, so d0..d3 feed
// the even tx_mux4 and d4..d7 the odd one. Each stream flop runs on the phase that rises half
// a period after its tx_mux4 window opens, so it never changes while that window is open.
// A toggle on ck_word is handed between the phase domains, and each finds the first of its four
// launches in a word from the toggle's change.
module tx_gearbox #(
    parameter logic [14:0] SEED = 15'h7fff,
    parameter logic [31:0] ALIGN_WORD = 32'h0ff1_a4e5
) (
    input  logic        ck_word,
    input  logic        rst_n,
    input  logic [3:0]  ck_phase,
    input  logic [2:0]  pattern,
    input  logic [31:0] reg_word,
    output logic [7:0]  stream
);

    localparam logic [2:0] PATTERN_PRBS7 = 3'd0;
    localparam logic [2:0] PATTERN_PRBS15 = 3'd1;
    localparam logic [2:0] PATTERN_CLOCK = 3'd2;
    localparam logic [2:0] PATTERN_ALIGN = 3'd3;

    logic [31:0] prbs_word;
    logic [31:0] next_word;
    logic [31:0] word;
    logic        word_toggle;

    prbs_gen #(.SEED(SEED)) generator (
        .clk       (ck_word),
        .rst_n     (rst_n),
        .prbs15    (pattern == PATTERN_PRBS15),
        .advance   (1'b1),
        .load      (1'b0),
        .load_value('0),
        .word      (prbs_word)
    );

    // pattern select
    always_comb begin
        case (pattern)
            PATTERN_PRBS7, PATTERN_PRBS15: next_word = prbs_word;
            PATTERN_CLOCK: next_word = 32'h5555_5555;
            PATTERN_ALIGN: next_word = ALIGN_WORD;
            default: next_word = reg_word;
        endcase
    end

    always_ff @(posedge ck_word or negedge rst_n) begin
        if (!rst_n) begin
            word <= '0;
            word_toggle <= 1'b0;
        end else begin
            word <= next_word;
            word_toggle <= !word_toggle;
        end
    end

    // Launch domains in the order of their first launch in a word, 750, 875, 1000 and 1125 ps
    // after the ck_word edge: ck180 (d0, d4), ck270 (d1, d5), ck0 (d2, d6), ck90 (d3, d7).
    // The ck_word tree is far deeper than the phase trees, so only ck270 samples the word toggle,
    // 375 ps after it moves. ck180 and ck90 take it from ck270 and ck0 from ck180, each 250 ps or
    // more after it moves there. ck180 and ck0 launch on the edge that sees the new toggle, with
    // 375 and 250 ps for the compare. ck270 and ck90 launch a cycle of their own later, because
    // the toggle reaches them just 125 ps before the launch is due, and compare only their own
    // flops. A flop alone takes about 90 ps at the slow corner.
    logic [3:0] toggle_seen;
    logic [3:0] toggle_last;

    for (genvar slot = 0; slot < 4; slot++) begin : launch
        localparam int PHASE = (slot + 2) % 4;

        logic       previous;
        logic       first;
        logic [2:0] even_rest;
        logic [2:0] odd_rest;
        logic       even_bit;
        logic       odd_bit;

        if (slot == 1) begin : from_word
            assign previous = word_toggle;
            assign first = toggle_seen[slot] != toggle_last[slot];
        end else if (slot == 3) begin : from_ck270
            assign previous = toggle_seen[1];
            assign first = toggle_seen[slot] != toggle_last[slot];
        end else begin : from_phase
            assign previous = toggle_seen[slot == 0 ? 1 : 0];
            assign first = previous != toggle_seen[slot];
        end

        always_ff @(posedge ck_phase[PHASE] or negedge rst_n) begin
            if (!rst_n) begin
                toggle_seen[slot] <= 1'b0;
                toggle_last[slot] <= 1'b0;
                even_rest <= '0;
                odd_rest <= '0;
                even_bit <= 1'b0;
                odd_bit <= 1'b0;
            end else begin
                toggle_seen[slot] <= previous;
                toggle_last[slot] <= toggle_seen[slot];
                if (first) begin
                    even_bit <= word[2 * slot];
                    odd_bit <= word[2 * slot + 1];
                    even_rest <= {word[2 * slot + 24], word[2 * slot + 16], word[2 * slot + 8]};
                    odd_rest <= {word[2 * slot + 25], word[2 * slot + 17], word[2 * slot + 9]};
                end else begin
                    even_bit <= even_rest[0];
                    odd_bit <= odd_rest[0];
                    even_rest <= {1'b0, even_rest[2:1]};
                    odd_rest <= {1'b0, odd_rest[2:1]};
                end
            end
        end

        assign stream[slot] = even_bit;
        assign stream[slot + 4] = odd_bit;
    end

endmodule
