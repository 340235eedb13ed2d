// Bring-up of ctrl_top on a behavioural lane (+case=N picks a fault, 0 for none)
`timescale 1ps / 1fs

module bringup_tb;

    localparam int LANES = 2;
    localparam int RING = 4096;

    logic                   ck_word = 1'b0;
    logic                   rst_n;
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

    ctrl_top #(.LANES(LANES)) dut (.*);

    // lane behaviour
    int fault = 0;
    int duty_trip [LANES + 1];
    int rise_target [LANES];
    int fall_target [LANES];
    int window_centre [LANES];
    int post_gain [8];
    bit lock_lost = 1'b0;
    bit clock_stopped = 1'b0;

    // Icarus 12 takes no whole-array initialiser, so the tables are filled here. Nothing reads
    // them before the duty detectors' first sample at 337 ps.
    initial begin
        duty_trip[0] = 12;
        duty_trip[1] = 19;
        duty_trip[2] = 15;
        rise_target[0] = 27;
        rise_target[1] = 36;
        fall_target[0] = 33;
        fall_target[1] = 30;
        window_centre[0] = 30;
        window_centre[1] = 24;
        post_gain[0] = 0;
        post_gain[1] = 2;
        post_gain[2] = 4;
        post_gain[3] = 3;
        post_gain[4] = 2;
        post_gain[5] = 1;
        post_gain[6] = 0;
        post_gain[7] = 0;
        if (!$value$plusargs("case=%d", fault))
            fault = 0;
        if (fault == 1)
            rise_target[1] = 70;
        if (fault == 3)
            window_centre[0] = 4;
    end

    // clocks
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

    // duty detectors, sampled by the controller at an unrelated phase
    always begin
        #337;
        for (int l = 0; l <= LANES; l++)
            det[l] = int'(dcc_code[5 * l +: 5]) < duty_trip[l];
    end

    for (genvar l = 0; l < LANES; l++) begin : lane
        bit ring [RING];
        int written = 0;
        int read = 0;
        int code;
        int half;
        int last_code = -1;
        int glitch_until = 0;

        // serialiser: window p opens on phase p, even bit before odd
        for (genvar p = 0; p < 4; p++) begin : window
            always @(posedge ck_phase[p]) begin
                #1;
                ring[written % RING] = tx_stream[8 * l + p];
                ring[(written + 1) % RING] = tx_stream[8 * l + p + 4];
                written += 2;
            end
        end

        // receive clock, dead in the dead-clock case and stopped in case 7 once cal is asserted
        logic ck_rx = 1'b0;

        initial begin
            #(20000.0 + 41.0 * l);
            read = written - 96;
            if (fault != 2)
                while (!clock_stopped)
                    #62.5 ck_rx = !ck_rx;
        end

        // slicers: offset signs during cal, data inside the deskew window, noise outside it;
        // case 4 adds noise for 96 bits after every deskew write, case 5 a neighbouring eye at
        // codes 58 to 63, and case 6 drops lane 0 to zeros once the link is up
        function automatic bit decide(input bit sent);
            code = int'(deskew_code[6 * l +: 6]);
            half = 6 + post_gain[post_code[3 * l +: 3]];
            if (code != last_code)
                glitch_until = read + 96;
            last_code = code;
            if (fault == 6 && l == 0 && lock_lost)
                return 1'b0;
            if (fault == 4 && read < glitch_until)
                return 1'($urandom);
            if (fault == 5 && code >= 58)
                return sent;
            if (code < window_centre[l] - half || code > window_centre[l] + half)
                return 1'($urandom);
            return sent;
        endfunction

        logic [3:0] even_decisions = '0;
        logic [3:0] odd_decisions = '0;

        always @(posedge ck_rx) begin
            #20;
            if (cal[l])
                even_decisions = {int'(trim_rise[6 * l +: 6]) > rise_target[l], even_decisions[3:1]};
            else
                even_decisions = {decide(ring[read % RING]), even_decisions[3:1]};
        end

        always @(negedge ck_rx) begin
            #20;
            if (cal[l])
                odd_decisions = {int'(trim_fall[6 * l +: 6]) > fall_target[l], odd_decisions[3:1]};
            else
                odd_decisions = {decide(ring[(read + 1) % RING]), odd_decisions[3:1]};
            read += 2;
        end

        // rx_div starts on phase l + 1 and the demuxes hand over four decisions of each slicer
        // 60 ps after each rising edge of ck2
        int         rising_edges = 0;
        logic [7:0] group;

        always @(posedge ck_rx) begin
            if (rising_edges % 4 == (l + 1) % 4)
                ck2[l] = 1'b1;
            else if (rising_edges % 4 == (l + 3) % 4)
                ck2[l] = 1'b0;
            rising_edges++;
        end

        always @(posedge ck2[l]) begin
            group = {odd_decisions, even_decisions};
            #60 rx_stream[8 * l +: 8] = group;
        end
    end

    initial begin
        if (fault == 7) begin
            wait (cal[0] === 1'b1);
            clock_stopped = 1'b1;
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

    task automatic read_register(input logic [7:0] address, output logic [31:0] value);
        @(negedge ck_word);
        reg_addr = address;
        @(negedge ck_word);
        value = reg_rdata;
    endtask

    int          cycles;
    logic [31:0] value;

    initial begin
        rst_n = 1'bx;
        rst_n = 1'b0;
        #10000 rst_n = 1'b1;

        // short dwell and check to keep the run short, ignore interval at its reset value
        write_register(8'h06, 32'd16);
        write_register(8'h07, {8'd8, 8'd4, 8'd4, 8'd10});
        write_register(8'h08, 32'd64);

        cycles = 0;
        while (!link_up && cause == '0 && cycles < 40000) begin
            @(posedge ck_word);
            cycles++;
        end
        if (fault == 6) begin
            repeat (50) @(posedge ck_word);
            lock_lost = 1'b1;
        end
        repeat (200) @(posedge ck_word);

        $display("case = %0d", fault);
        $display("cycles = %0d", cycles);
        $display("link_up = %0d", link_up);
        $display("cause = %0d", cause);
        $display("cause_lane = %0d", cause_lane);
        $display("cause_slicer = %0d", cause_slicer);
        for (int l = 0; l <= LANES; l++)
            $display("dcc_%0d = %0d trip %0d", l, dcc_code[5 * l +: 5], duty_trip[l]);
        for (int l = 0; l < LANES; l++) begin
            $display("trim_rise_%0d = %0d target %0d", l, trim_rise[6 * l +: 6], rise_target[l]);
            $display("trim_fall_%0d = %0d target %0d", l, trim_fall[6 * l +: 6], fall_target[l]);
            $display("post_%0d = %0d", l, post_code[3 * l +: 3]);
            $display("deskew_%0d = %0d centre %0d", l, deskew_code[6 * l +: 6], window_centre[l]);
            read_register(8'h30 + 8'(l), value);
            $display("errors_%0d = %0d", l, value);
        end
        $finish;
    end

endmodule
