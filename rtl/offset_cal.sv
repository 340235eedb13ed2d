// Offset calibration of one slicer while cal ties its inputs to the common mode. After each trim
// write we skip the receive latency and take the majority of the slicer's decisions over a few
// words. Mostly ones means the offset leans positive, and the code steps down. The loop ends after
// three reversals, or flags the code as pinned when the majority twice asks for a step past an end.
module offset_cal #(
    parameter int MAX_STEPS = 96
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        valid,
    input  logic [15:0] decisions,
    input  logic [7:0]  ignore_words,
    input  logic [7:0]  average_words,
    output logic [5:0]  code,
    output logic        done,
    output logic        pinned,
    output logic        stalled
);

    typedef enum logic [1:0] {IDLE, WAIT, GATHER, DECIDE} state_t;

    state_t      state;
    logic [7:0]  count;
    logic [11:0] ones;
    logic [7:0]  steps;
    logic [1:0]  reversals;
    logic        pushed_past_end;
    logic        last_up;
    logic        moved;
    logic        step_up;
    logic        at_end;
    logic        reversal;
    logic        last_step;

    assign step_up = 2 * int'(ones) <= 16 * int'(average_words);
    assign at_end = step_up ? code == 6'd63 : code == 6'd0;
    assign reversal = moved && step_up != last_up;
    assign last_step = steps == 8'(MAX_STEPS - 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            code <= 6'd32;
            done <= 1'b0;
            pinned <= 1'b0;
            stalled <= 1'b0;
            count <= '0;
            ones <= '0;
            steps <= '0;
            reversals <= '0;
            pushed_past_end <= 1'b0;
            last_up <= 1'b0;
            moved <= 1'b0;
        end else if (start) begin
            state <= WAIT;
            code <= 6'd32;
            done <= 1'b0;
            pinned <= 1'b0;
            stalled <= 1'b0;
            count <= '0;
            steps <= '0;
            reversals <= '0;
            pushed_past_end <= 1'b0;
            moved <= 1'b0;
        end else begin
            case (state)
                WAIT: begin
                    count <= count + 8'd1;
                    if (count >= ignore_words) begin
                        state <= GATHER;
                        count <= '0;
                        ones <= '0;
                    end
                end

                GATHER: begin
                    if (valid) begin
                        count <= count + 8'd1;
                        ones <= ones + 12'($countones(decisions));
                        if (count + 8'd1 >= average_words)
                            state <= DECIDE;
                    end
                end

                DECIDE: begin
                    state <= WAIT;
                    count <= '0;
                    steps <= steps + 8'd1;
                    if (at_end) begin
                        pushed_past_end <= 1'b1;
                        if (pushed_past_end) begin
                            pinned <= 1'b1;
                            done <= 1'b1;
                            state <= IDLE;
                        end else if (last_step) begin
                            stalled <= 1'b1;
                            done <= 1'b1;
                            state <= IDLE;
                        end
                    end else begin
                        pushed_past_end <= 1'b0;
                        code <= step_up ? code + 6'd1 : code - 6'd1;
                        moved <= 1'b1;
                        last_up <= step_up;
                        if (reversal)
                            reversals <= reversals + 2'd1;
                        if (reversal && reversals == 2'd2) begin
                            done <= 1'b1;
                            state <= IDLE;
                        end else if (last_step) begin
                            stalled <= 1'b1;
                            done <= 1'b1;
                            state <= IDLE;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

`ifndef SYNTHESIS
    always @(posedge clk or negedge rst_n) begin
        if (rst_n && state == DECIDE && !at_end)
            assert (step_up ? code != 6'd63 : code != 6'd0) else $error("offset_cal: code wraps");
    end
`endif

endmodule
