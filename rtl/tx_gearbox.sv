// Transmit gearbox: one 32-bit word a ck_word cycle to eight 2 Gb/s streams.
// Stream s carries word bits 2*(s mod 4) + s/4 + 8k, k = 0..3 in time order, so d0..d3 feed
// the even tx_mux4 and d4..d7 the odd one. Each stream flop runs on the phase that rises half
// a period after its tx_mux4 window opens, so it never changes while that window is open.
// A phase domain finds the first of its four edges in a word from a toggle on ck_word.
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

    // phase domains: phase p launches streams (p + 2) mod 4 and 4 + (p + 2) mod 4
    for (genvar p = 0; p < 4; p++) begin : phase_domain
        localparam int SLOT = (p + 2) % 4;

        logic       toggle_seen;
        logic       first;
        logic [2:0] even_rest;
        logic [2:0] odd_rest;
        logic       even_bit;
        logic       odd_bit;

        // The word's first launch is at ck180, ck270, ck0, then ck90, 250 to 625 ps after the
        // ck_word edge. ck0 samples the toggle at the edge it shares with ck_word, before the
        // toggle moves, so it sees the new word 500 ps later. ck90 sees it after 125 ps and must
        // wait one more edge, or d3 and d7 would leave ahead of d0.
        if (p == 1) begin : late
            logic toggle_late;

            always_ff @(posedge ck_phase[p] or negedge rst_n) begin
                if (!rst_n)
                    toggle_late <= 1'b0;
                else
                    toggle_late <= toggle_seen;
            end

            assign first = toggle_seen != toggle_late;
        end else begin : early
            assign first = word_toggle != toggle_seen;
        end

        always_ff @(posedge ck_phase[p] or negedge rst_n) begin
            if (!rst_n) begin
                toggle_seen <= 1'b0;
                even_rest <= '0;
                odd_rest <= '0;
                even_bit <= 1'b0;
                odd_bit <= 1'b0;
            end else begin
                toggle_seen <= word_toggle;
                if (first) begin
                    even_bit <= word[2 * SLOT];
                    odd_bit <= word[2 * SLOT + 1];
                    even_rest <= {word[2 * SLOT + 24], word[2 * SLOT + 16], word[2 * SLOT + 8]};
                    odd_rest <= {word[2 * SLOT + 25], word[2 * SLOT + 17], word[2 * SLOT + 9]};
                end else begin
                    even_bit <= even_rest[0];
                    odd_bit <= odd_rest[0];
                    even_rest <= {1'b0, even_rest[2:1]};
                    odd_rest <= {1'b0, odd_rest[2:1]};
                end
            end
        end

        assign stream[SLOT] = even_bit;
        assign stream[SLOT + 4] = odd_bit;
    end

endmodule
