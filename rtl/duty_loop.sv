// Duty-cycle loop for one corrector. After each code step we wait for the detector's averaging
// to settle, take a majority over SAMPLES synchronised detector bits and step the code by one.
// The loop ends after three reversals of direction, or flags the code as pinned when the
// majority twice asks for a step past an end.
module duty_loop #(
    parameter int WIDTH = 5,
    parameter int SAMPLES = 31,
    parameter int MAX_STEPS = 64
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic             det,
    input  logic             det_steps_up,
    input  logic [7:0]       settle_cycles,
    output logic [WIDTH-1:0] code,
    output logic             done,
    output logic             pinned,
    output logic             stalled
);

    localparam logic [WIDTH-1:0] CODE_MAX = '1;
    localparam logic [WIDTH-1:0] CODE_START = CODE_MAX / 2 + 1;

    typedef enum logic [1:0] {IDLE, SETTLE, SAMPLE, DECIDE} state_t;

    state_t     state;
    logic [1:0] det_pipe;
    logic       det_sync;
    logic [7:0] count;
    logic [5:0] ones;
    logic [7:0] steps;
    logic [1:0] reversals;
    logic       pushed_past_end;
    logic       last_up;
    logic       moved;
    logic       reversal;
    logic       last_step;
    logic       step_up;
    logic       at_end;

    // detector synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            det_pipe <= '0;
        else
            det_pipe <= {det_pipe[0], det};
    end

    assign det_sync = det_pipe[1];
    assign step_up = (2 * int'(ones) > SAMPLES) == det_steps_up;
    assign reversal = moved && step_up != last_up;
    assign last_step = steps == 8'(MAX_STEPS - 1);
    assign at_end = step_up ? code == CODE_MAX : code == '0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            code <= CODE_START;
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
            state <= SETTLE;
            code <= CODE_START;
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
                SETTLE: begin
                    count <= count + 8'd1;
                    if (count >= settle_cycles) begin
                        state <= SAMPLE;
                        count <= '0;
                        ones <= '0;
                    end
                end

                SAMPLE: begin
                    count <= count + 8'd1;
                    ones <= ones + 6'(det_sync);
                    if (count == 8'(SAMPLES - 1))
                        state <= DECIDE;
                end

                DECIDE: begin
                    state <= SETTLE;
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
                        code <= step_up ? code + 1'b1 : code - 1'b1;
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
            assert (step_up ? code != CODE_MAX : code != '0) else $error("duty_loop: code wraps");
    end
`endif

endmodule
