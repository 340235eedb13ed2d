// Settings copies of ctrl_top: after reset and after each bus write, every lane block's copy of
// TX_WORD and TIMING equals the register block's, and the read data gives the written word
`timescale 1ps / 1fs

module settings_tb;

    localparam int LANES = 8;
    localparam int WRITES = 60;
    localparam logic [7:0] ADDR_TX_WORD = 8'h05;
    localparam logic [7:0] ADDR_TIMING = 8'h07;

    logic                   ck_word = 1'b0;
    logic                   rst_n = 1'b0;
    logic [3:0]             ck_phase = '0;
    logic [8*LANES-1:0]     tx_stream;
    logic [LANES-1:0]       ck2 = '0;
    logic [8*LANES-1:0]     rx_stream = '0;
    logic [LANES:0]         det = '0;
    logic [5*(LANES+1)-1:0] dcc_code;
    logic [3*LANES-1:0]     post_code;
    logic [6*LANES-1:0]     deskew_code;
    logic [6*LANES-1:0]     trim_rise;
    logic [6*LANES-1:0]     trim_fall;
    logic [LANES-1:0]       cal;
    logic                   drv_en;
    logic [7:0]             reg_addr = '0;
    logic [31:0]            reg_wdata = '0;
    logic                   reg_write = 1'b0;
    logic [31:0]            reg_rdata;
    logic                   link_up;
    logic [3:0]             cause;
    logic [3:0]             cause_lane;
    logic                   cause_slicer;

    int                     checks = 0;
    int                     mismatches = 0;
    int                     read_mismatches = 0;
    int                     timing_writes = 0;
    int                     word_writes = 0;

    ctrl_top dut (.*);

    // clocks as in the reset test: phases, ck_word with every fourth ck0 rise, each lane's ck2
    always begin
        ck_phase[0] = 1'b1;
        ck_phase[2] = 1'b0;
        #125 ck_phase[1] = 1'b1;
        ck_phase[3] = 1'b0;
        #125 ck_phase[2] = 1'b1;
        ck_phase[0] = 1'b0;
        #125 ck_phase[3] = 1'b1;
        ck_phase[1] = 1'b0;
        #125;
    end

    always begin
        ck_word = 1'b1;
        #1000 ck_word = 1'b0;
        #1000;
    end

    for (genvar l = 0; l < LANES; l++) begin : receive_clock
        initial begin
            #(37.0 + 11.0 * l);
            forever #250 ck2[l] = !ck2[l];
        end
    end

    // Each lane's copy against the register block's, on every falling edge of ck_word.
    logic [LANES-1:0] differs;

    for (genvar l = 0; l < LANES; l++) begin : compare
        assign differs[l] =
            dut.lane[l].slice.registers.tx_word !== dut.regs.tx_word
            || dut.lane[l].slice.registers.ignore_words !== dut.regs.ignore_words
            || dut.lane[l].slice.registers.dwell_words !== dut.regs.dwell_words
            || dut.lane[l].slice.registers.average_words !== dut.regs.average_words
            || dut.lane[l].slice.registers.settle_cycles !== dut.regs.settle_cycles;
    end

    always @(negedge ck_word) begin
        if (rst_n) begin
            checks++;
            mismatches += $countones(differs);
        end
    end

    task automatic write_register(input logic [7:0] address, input logic [31:0] value);
        @(negedge ck_word);
        reg_addr = address;
        reg_wdata = value;
        reg_write = 1'b1;
        @(negedge ck_word);
        reg_write = 1'b0;
    endtask

    task automatic expect_read(input logic [7:0] address, input logic [31:0] value);
        @(negedge ck_word);
        reg_addr = address;
        @(negedge ck_word);
        if (reg_rdata !== value)
            read_mismatches++;
    endtask

    logic [31:0] value;
    int          seed = 20261223;

    initial begin
        void'($urandom(seed));
        #5300 rst_n = 1'b1;
        repeat (4) @(negedge ck_word);
        for (int i = 0; i < WRITES; i++) begin
            value = $urandom;
            if (i % 3 == 0) begin
                // any other address leaves both copies alone
                write_register(8'($urandom_range(8'h08, 8'h4f)), value);
            end else if (i % 3 == 1) begin
                write_register(ADDR_TIMING, value);
                timing_writes++;
                expect_read(ADDR_TIMING, value);
            end else begin
                write_register(ADDR_TX_WORD, value);
                word_writes++;
                expect_read(ADDR_TX_WORD, value);
            end
        end
        repeat (2) @(negedge ck_word);
        $display("settings_checks = %0d", checks);
        $display("settings_timing_writes = %0d", timing_writes);
        $display("settings_word_writes = %0d", word_writes);
        $display("settings_mismatches = %0d", mismatches);
        $display("settings_read_mismatches = %0d", read_mismatches);
        $finish;
    end

endmodule
