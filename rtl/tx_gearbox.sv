// Transmit gearbox: one 32-bit word a ck_word cycle to eight 2 Gb/s streams.
// Stream s carries word bits 2*(s mod 4) + s/4 + 8k, k = 0..3 in time order, so d0..d3 feed
// the even tx_mux4 and d4..d7 the odd one. Each stream flop runs on the phase that closes its
// tx_mux4 window, so it never changes while that window is open, and each phase domain counts
// its own edges from its reset release to find the first of its four launches in a word.
module tx_gearbox #(
    parameter logic [31:0] ALIGN_WORD = 32'h0ff1_a4e5
) (
    input  logic        ck_word,
    input  logic        rst_n,
    // PRBS register at reset, a constant of the lane
    input  logic [14:0] seed,
    input  logic [3:0]  ck_phase,
    input  logic [3:0]  rst_phase_n,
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

    prbs_gen generator (
        .clk       (ck_word),
        .rst_n     (rst_n),
        .seed      (seed),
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
        if (!rst_n)
            word <= '0;
        else
            word <= next_word;
    end

    // Launches
    // Stream slot s feeds the tx_mux4 window that opens on phase s and closes on phase s + 1, and
    // it is launched on that closing edge, so it changes inside the 375 ps when the window is shut
    // even behind the phase tree (about 110 ps at the slow corner). The first launches of a word
    // fall 625, 750, 875 and 1000 ps after the ck_word edge that loads it: ck90 (d0, d4), ck180
    // (d1, d5), ck270 (d2, d6) and ck0 (d3, d7). Each phase domain leaves reset a fixed number of
    // its own edges after ck_word, so a 2-bit slot count with the reset value below finds the first
    // launch, with nothing crossing between the phases.
    for (genvar slot = 0; slot < 4; slot++) begin : launch
        localparam int PHASE = (slot + 1) % 4;
        // ck0 leaves reset two of its edges after a ck_word edge, ck180 and ck270 one hop behind
        // it and ck90 behind ck180
        localparam logic [1:0] FIRST_COUNT = PHASE == 0 ? 2'd1 : PHASE == 1 ? 2'd3 : 2'd2;

        logic [1:0] count;
        logic [2:0] even_rest;
        logic [2:0] odd_rest;
        logic       even_bit;
        logic       odd_bit;

        always_ff @(posedge ck_phase[PHASE] or negedge rst_phase_n[PHASE]) begin
            if (!rst_phase_n[PHASE]) begin
                count <= FIRST_COUNT;
                even_rest <= '0;
                odd_rest <= '0;
                even_bit <= 1'b0;
                odd_bit <= 1'b0;
            end else begin
                count <= count + 2'd1;
                if (count == 2'd0) begin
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
