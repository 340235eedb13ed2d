// PRBS7 and PRBS15 generator, 32 bits a cycle, bit 0 first
module prbs_gen #(
    parameter logic [14:0] SEED = 15'h7fff
) (
    input  logic        clk,
    input  logic        rst_n,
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

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            history <= SEED;
        else if (load)
            history <= load_value;
        else if (advance)
            history <= sequence_bits[46:32];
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
