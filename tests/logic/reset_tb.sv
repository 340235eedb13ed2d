// Reset test of ctrl_top: unknown inputs during reset, random ones after, and a count of output
// bits that are ever X or Z from the first cycle in reset onwards
`timescale 1ps / 1fs

module reset_tb;

    localparam int LANES = 8;
    localparam int CYCLES_AFTER = 200;

    logic                   ck_word = 1'b0;
    logic                   rst_n;
    logic [3:0]             ck_phase = '0;
    logic [8*LANES-1:0]     tx_stream;
    logic [LANES-1:0]       ck2 = '0;
    logic [8*LANES-1:0]     rx_stream;
    logic [LANES:0]         det;
    logic [5*(LANES+1)-1:0] dcc_code;
    logic [3*LANES-1:0]     post_code;
    logic [6*LANES-1:0]     deskew_code;
    logic [6*LANES-1:0]     trim_rise;
    logic [6*LANES-1:0]     trim_fall;
    logic [LANES-1:0]       cal;
    logic                   drv_en;
    logic [7:0]             reg_addr;
    logic [31:0]            reg_wdata;
    logic                   reg_write;
    logic [31:0]            reg_rdata;
    logic                   link_up;
    logic [3:0]             cause;
    logic [3:0]             cause_lane;
    logic                   cause_slicer;

    logic                   in_reset;

    ctrl_top dut (.*);

    // clocks: phases, ck_word with every fourth ck0 rise, each lane's ck2 at its own odd phase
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

        // streams change together after each rising edge of their ck2, as rx_demux drives them
        always @(posedge ck2[l]) begin
            #60;
            rx_stream[8 * l +: 8] = in_reset ? 'x : 8'($urandom);
        end
    end

    // the output bits, flattened
    localparam int OUTPUT_BITS = 8 * LANES + 5 * (LANES + 1) + 3 * LANES + 18 * LANES + LANES + 1 + 32 + 1 + 4 + 4 + 1;

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] ever_unknown = '0;

    assign outputs = {tx_stream, dcc_code, post_code, deskew_code, trim_rise, trim_fall, cal, drv_en,
                      reg_rdata, link_up, cause, cause_lane, cause_slicer};

    always @(negedge ck_word) begin
        if (rst_n !== 1'bx)
            for (int i = 0; i < OUTPUT_BITS; i++)
                if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                    ever_unknown[i] = 1'b1;
    end

    // detector bits at an unrelated rate
    always begin
        #137;
        det = in_reset ? 'x : (LANES + 1)'($urandom);
    end

    always @(negedge ck_word) begin
        if (in_reset) begin
            reg_addr = 'x;
            reg_wdata = 'x;
        end else begin
            reg_addr = 8'($urandom_range(0, 8'h4f));
            reg_wdata = $urandom;
        end
    end

    initial begin
        in_reset = 1'b1;
        reg_write = 1'b0;
        rst_n = 1'bx;
        #100 rst_n = 1'b0;
        #10000;
        in_reset = 1'b0;
        @(negedge ck_word);
        #300 rst_n = 1'b1;
        repeat (CYCLES_AFTER) @(posedge ck_word);
        #1;
        $display("output_bits = %0d", OUTPUT_BITS);
        $display("unknown_outputs = %0d", $countones(ever_unknown));
        $finish;
    end

endmodule
