// PRBS7 and PRBS15 generator, 32 bits a cycle, bit 0 first
module prbs_gen (
    input  logic        clk,
    input  logic        rst_n,
    // register value at reset, a constant of the instance
    input  logic [14:0] seed,
    input  logic        prbs15,
    input  logic        advance,
    input  logic        load,
    input  logic [14:0] load_value,
    output logic [31:0] word
);

    // history holds the last 15 bits sent, oldest at bit 0
    logic [14:0] history;
    logic [46:0] sequence_bits;

    always_comb begin
        sequence_bits = '0;
        sequence_bits[14:0] = history;
        for (int n = 15; n < 47; n++) begin
            if (prbs15)
                sequence_bits[n] = sequence_bits[n - 15] ^ sequence_bits[n - 14];
            else
                sequence_bits[n] = sequence_bits[n - 7] ^ sequence_bits[n - 6];
        end
    end

    assign word = sequence_bits[46:15];

    // The flops hold the register XOR the seed, so an ordinary clear leaves the register at the
    // seed, which is a constant of the instance.
    logic [14:0] state;

    assign history = state ^ seed;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            state <= '0;
        else if (load)
            state <= load_value ^ seed;
        else if (advance)
            state <= sequence_bits[46:32] ^ seed;
    end

`ifndef SYNTHESIS
    // an all-zero register never leaves zero
    always @(posedge clk or negedge rst_n) begin
        if (rst_n && !load)
            assert (prbs15 ? history != '0 : history[14:8] != '0)
                else $error("prbs_gen: register is all zeros");
    end
`endif

endmodule
