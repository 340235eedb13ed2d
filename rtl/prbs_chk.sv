// PRBS7 and PRBS15 checker: seeds from received bits, then free-runs and counts errors
module prbs_chk (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        prbs15,
    input  logic        seed,
    input  logic        valid,
    input  logic [31:0] word,
    output logic [5:0]  errors,
    output logic        stuck
);

    logic [31:0] expected;
    logic [14:0] seed_value;
    logic        seed_zero;
    logic [31:0] difference;

    // The checker never predicts from received bits once seeded, because a stuck lane would
    // then predict its own constant and count no errors.
    assign seed_value = word[31:17];
    assign seed_zero = prbs15 ? seed_value == '0 : seed_value[14:8] == '0;

    // An all-zero seed would lock the register at zero, so we seed from the reset value
    // instead and the stuck lane still counts half its bits wrong.
    prbs_gen predictor (
        .clk       (clk),
        .rst_n     (rst_n),
        .seed      (15'h7fff),
        .prbs15    (prbs15),
        .advance   (valid && !seed),
        .load      (valid && seed),
        .load_value(seed_zero ? 15'h7fff : seed_value),
        .word      (expected)
    );

    assign difference = word ^ expected;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            errors <= '0;
            stuck <= 1'b0;
        end else begin
            errors <= (valid && !seed) ? 6'($countones(difference)) : '0;
            stuck <= valid && (word == '0 || word == '1);
        end
    end

endmodule
