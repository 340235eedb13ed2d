// Deskew training of one lane. We step the deskew code from 0 to 63 while PRBS runs, and after
// each write re-seed the checker and ignore errors for the receive latency plus one word, so a
// clock glitch at a carry or a stale word never fails a good code. A code passes when its dwell
// words arrive with no error, and the code ends in the middle of the longest contiguous passing
// run, which is flagged only when it touches code 0 or code 63.
module deskew_train (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       preset,
    input  logic [5:0] preset_code,
    input  logic [7:0] ignore_words,
    input  logic [7:0] dwell_words,
    input  logic       valid,
    input  logic [5:0] errors,
    input  logic       stuck,
    output logic       seed,
    output logic [5:0] code,
    output logic       done,
    output logic [5:0] centre,
    output logic [6:0] width,
    output logic       cut_off
);

    typedef enum logic [2:0] {IDLE, IGNORE, DWELL, LAST, RECORD} state_t;

    state_t     state;
    logic [7:0] count;
    logic       failed;
    logic       checking;
    logic [5:0] run_start;
    logic [6:0] run_length;
    logic [5:0] best_start;
    logic [6:0] best_length;
    logic       best_cut;

    // run bookkeeping for the code just measured
    logic       pass;
    logic       last_code;
    logic [5:0] closing_start;
    logic [6:0] closing_length;
    logic       closing_cut;
    logic       closing;
    logic       better;

    assign pass = !failed;
    assign last_code = code == 6'd63;
    assign closing_start = (pass && run_length == '0) ? code : run_start;
    assign closing_length = pass ? run_length + 7'd1 : run_length;
    assign closing_cut = closing_start == 6'd0 || (pass && last_code);
    assign closing = (!pass || last_code) && closing_length != '0;
    assign better = closing_length > best_length
                    || (closing_length == best_length && best_cut && !closing_cut);

    assign seed = state == IGNORE;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            code <= 6'd32;
            done <= 1'b0;
            count <= '0;
            failed <= 1'b0;
            checking <= 1'b0;
            run_start <= '0;
            run_length <= '0;
            best_start <= '0;
            best_length <= '0;
            best_cut <= 1'b0;
        end else if (preset) begin
            code <= preset_code;
        end else if (start) begin
            state <= IGNORE;
            code <= '0;
            done <= 1'b0;
            count <= '0;
            run_length <= '0;
            best_length <= '0;
            best_cut <= 1'b0;
        end else begin
            // checker results lag the word by one cycle
            checking <= state == DWELL;
            if (checking && (errors != '0 || stuck))
                failed <= 1'b1;
            if (state == DWELL && !valid)
                failed <= 1'b1;

            case (state)
                IGNORE: begin
                    count <= count + 8'd1;
                    if (count >= ignore_words) begin
                        state <= DWELL;
                        count <= '0;
                        failed <= 1'b0;
                    end
                end

                DWELL: begin
                    count <= count + 8'd1;
                    if (count + 8'd1 >= dwell_words)
                        state <= LAST;
                end

                LAST: state <= RECORD;

                RECORD: begin
                    if (closing && better) begin
                        best_start <= closing_start;
                        best_length <= closing_length;
                        best_cut <= closing_cut;
                    end
                    run_start <= closing_start;
                    run_length <= (pass && !last_code) ? closing_length : '0;
                    count <= '0;
                    if (last_code) begin
                        state <= IDLE;
                        done <= 1'b1;
                    end else begin
                        state <= IGNORE;
                        code <= code + 6'd1;
                    end
                end

                default: ;
            endcase
        end
    end

    // result of the finished sweep
    always_comb begin
        width = best_length;
        cut_off = best_cut && best_length != '0;
        centre = best_start + 6'((best_length - 7'd1) >> 1);
    end

endmodule
