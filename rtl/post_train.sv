// Post-tap choice of one lane: a full deskew sweep at each post code from 0 to 7, keeping the
// code with the widest passing window (ties go to the lower code), then the deskew centre found
// at that code
module post_train (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       sweep_done,
    input  logic [5:0] sweep_centre,
    input  logic [6:0] sweep_width,
    input  logic       sweep_cut,
    output logic       sweep_start,
    output logic       deskew_preset,
    output logic [5:0] deskew_code,
    output logic [2:0] post_code,
    output logic       done,
    output logic [6:0] width,
    output logic       cut_off
);

    typedef enum logic [1:0] {IDLE, LAUNCH, SWEEP, FINISH} state_t;

    state_t     state;
    logic [2:0] best_post;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            post_code <= '0;
            best_post <= '0;
            deskew_code <= 6'd32;
            width <= '0;
            cut_off <= 1'b0;
            done <= 1'b0;
        end else if (start) begin
            state <= LAUNCH;
            post_code <= '0;
            best_post <= '0;
            deskew_code <= 6'd32;
            width <= '0;
            cut_off <= 1'b0;
            done <= 1'b0;
        end else begin
            case (state)
                LAUNCH: state <= SWEEP;

                SWEEP: begin
                    if (sweep_done) begin
                        if (sweep_width > width) begin
                            best_post <= post_code;
                            deskew_code <= sweep_centre;
                            width <= sweep_width;
                            cut_off <= sweep_cut;
                        end
                        if (post_code == 3'd7) begin
                            state <= FINISH;
                        end else begin
                            post_code <= post_code + 3'd1;
                            state <= LAUNCH;
                        end
                    end
                end

                FINISH: begin
                    post_code <= best_post;
                    done <= 1'b1;
                    state <= IDLE;
                end

                default: ;
            endcase
        end
    end

    assign sweep_start = state == LAUNCH;
    assign deskew_preset = state == FINISH;

endmodule
