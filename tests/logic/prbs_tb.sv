// prbs_gen and prbs_chk against a bit-serial register
`timescale 1ns / 1ps

module prbs_tb;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        prbs15;
    logic [31:0] word;
    logic        seed;
    logic        valid;
    logic [31:0] received;
    logic [5:0]  errors;
    logic        stuck;
    logic [14:0] serial;
    int          mismatches = 0;
    int          counted = 0;
    int          stuck_seen = 0;
    int          expected_bit;
    logic [31:0] first_word;

    always #1 clk = !clk;

    prbs_gen generator (
        .clk(clk), .rst_n(rst_n), .seed(15'h7fff), .prbs15(prbs15), .advance(1'b1), .load(1'b0), .load_value('0),
        .word(word)
    );

    prbs_chk checker_under_test (
        .clk(clk), .rst_n(rst_n), .prbs15(prbs15), .seed(seed), .valid(valid), .word(received),
        .errors(errors), .stuck(stuck)
    );

    // The serial register shifts out its oldest stage, so the seed's bits come first and the
    // generator's first word starts right after them.
    function automatic int next_bit(input bit long);
        int out_bit;
        if (long) begin
            out_bit = serial[14];
            serial = {serial[13:0], serial[14] ^ serial[13]};
        end else begin
            out_bit = serial[6];
            serial[6:0] = {serial[5:0], serial[6] ^ serial[5]};
        end
        return out_bit;
    endfunction

    task automatic run_generator(input bit long, input int words);
        rst_n = 1'b0;
        prbs15 = long;
        serial = 15'h7fff;
        repeat (long ? 15 : 7) void'(next_bit(long));
        @(negedge clk);
        rst_n = 1'b1;
        first_word = word;
        repeat (words) begin
            for (int i = 0; i < 32; i++) begin
                expected_bit = next_bit(long);
                if (word[i] !== expected_bit[0])
                    mismatches++;
            end
            @(negedge clk);
        end
    endtask

    // feed the checker a word stream through a function of the generator's words
    task automatic run_checker(input bit long, input int mode, input int words, output int total);
        rst_n = 1'b0;
        prbs15 = long;
        seed = 1'b0;
        valid = 1'b0;
        received = '0;
        total = 0;
        @(negedge clk);
        rst_n = 1'b1;
        for (int n = 0; n < words + 3; n++) begin
            valid = 1'b1;
            seed = n < 2;
            case (mode)
                0: received = word;
                1: received = '0;
                2: received = word ^ 32'h0000_0100;
                default: received = '1;
            endcase
            @(negedge clk);
            if (n >= 3 && n < words + 3)
                total += errors;
            if (stuck)
                stuck_seen++;
        end
    endtask

    int total;

    initial begin
        run_generator(1'b0, 40);
        $display("prbs7_mismatches = %0d", mismatches);
        $display("prbs7_first_word = %h", first_word);
        mismatches = 0;
        run_generator(1'b1, 2100);
        $display("prbs15_mismatches = %0d", mismatches);

        for (int long = 0; long < 2; long++) begin
            stuck_seen = 0;
            run_checker(long[0], 0, 200, total);
            $display("prbs%0d_clean_errors = %0d stuck = %0d", long ? 15 : 7, total, stuck_seen);
            stuck_seen = 0;
            run_checker(long[0], 2, 200, total);
            $display("prbs%0d_one_flip_errors = %0d stuck = %0d", long ? 15 : 7, total, stuck_seen);
            stuck_seen = 0;
            run_checker(long[0], 1, 200, total);
            $display("prbs%0d_zero_errors = %0d stuck = %0d", long ? 15 : 7, total, stuck_seen);
            stuck_seen = 0;
            run_checker(long[0], 3, 200, total);
            $display("prbs%0d_one_errors = %0d stuck = %0d", long ? 15 : 7, total, stuck_seen);
        end
        $finish;
    end

endmodule
