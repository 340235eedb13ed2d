// tx_gearbox through a serialiser model into rx_deser (+phase=PS of the receive clock, +skip=BITS,
// +start=N for the divider's start phase)
`timescale 1ps / 1fs

module loopback_tb;

    localparam int WORDS = 160;
    localparam int SERIAL_MAX = 32 * (WORDS + 16);

    logic        rst_n;
    logic        ck_word = 1'b0;
    logic [3:0]  ck_phase = 4'b0000;
    logic        ck_rx = 1'b0;
    logic        ck2 = 1'b0;
    logic [7:0]  rx_stream = '0;
    logic [31:0] reg_word = '0;
    logic [7:0]  stream;
    logic [4:0]  slip = '0;
    logic [31:0] word;
    logic        valid;
    logic        advance;
    logic        overflow;
    logic        underflow;

    real         phase_ps = 0.0;
    int          start_phase = 0;
    int          sent_count = 0;
    logic [31:0] sent [WORDS + 8];
    bit          serial [SERIAL_MAX];
    real         serial_time [SERIAL_MAX];
    int          serial_count = 0;
    int          rx_index = 0;
    real         rx_time [SERIAL_MAX];

    // reset release as ctrl_top makes it: synchronised on ck_word, one more ck_word flop, then a
    // hop flop and a reset flop in each phase domain, hopping from ck0 to ck180 and ck270 and
    // from ck180 to ck90
    logic [1:0] reset_pipe;
    logic       rst_word_n;
    logic       phase_release;
    logic [3:0] hop;
    logic [3:0] rst_phase_n;

    always_ff @(posedge ck_word or negedge rst_n)
        if (!rst_n)
            reset_pipe <= '0;
        else
            reset_pipe <= {reset_pipe[0], 1'b1};

    assign rst_word_n = reset_pipe[1];

    always_ff @(posedge ck_word or negedge rst_word_n)
        phase_release <= rst_word_n;

    for (genvar p = 0; p < 4; p++) begin : release_hop
        // ck0 takes the release from ck_word, ck180 and ck270 from ck0, ck90 from ck180
        localparam int FROM = p == 1 ? 2 : 0;

        always_ff @(posedge ck_phase[p] or negedge rst_n)
            if (!rst_n) begin
                hop[p] <= 1'b0;
                rst_phase_n[p] <= 1'b0;
            end else begin
                hop[p] <= p == 0 ? phase_release : hop[FROM];
                rst_phase_n[p] <= hop[p];
            end
    end

    tx_gearbox gearbox (
        .ck_word(ck_word), .rst_n(rst_word_n), .seed(15'h7fff), .ck_phase(ck_phase), .rst_phase_n(rst_phase_n),
        .pattern(3'd4), .reg_word(reg_word), .stream(stream)
    );

    rx_deser deser (
        .rst_n(rst_word_n), .ck2(ck2), .stream(rx_stream), .slip(slip), .ck_word(ck_word),
        .word(word), .valid(valid), .advance(advance), .overflow(overflow), .underflow(underflow)
    );

    // clocks: 2 GHz phases, ck_word rising with every fourth ck0 rise
    initial begin
        #1000;
        forever begin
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
    end

    // +word_skew=PS moves ck_word off the ck0 edge, either way, to show that the gearbox's bit
    // order does not depend on which of the two coincident edges a simulator takes first
    real word_skew_ps = 0.0;

    initial begin
        if (!$value$plusargs("word_skew=%f", word_skew_ps))
            word_skew_ps = 0.0;
        #(1000.0 + word_skew_ps);
        forever begin
            ck_word = 1'b1;
            #1000 ck_word = 1'b0;
            #1000;
        end
    end

    // a new register word every cycle, changed away from the ck_word edge, counted once every
    // phase domain has left reset
    always @(negedge ck_word) begin
        if (rst_phase_n === 4'hf && sent_count < WORDS + 8) begin
            reg_word = $urandom;
            sent[sent_count] = reg_word;
            sent_count++;
        end
    end

    // serialiser: window p of tx_mux4 opens on phase p, then tx_mux2 sends even before odd
    for (genvar p = 0; p < 4; p++) begin : window
        always @(posedge ck_phase[p]) begin
            #1;
            if (rst_n === 1'b1 && serial_count < SERIAL_MAX - 1) begin
                serial[serial_count] = stream[p];
                serial[serial_count + 1] = stream[p + 4];
                serial_time[serial_count] = $realtime;
                serial_count += 2;
            end
        end
    end

    // receive clock starts at the chosen phase, and the slicers decide a fixed lag behind
    initial begin
        if (!$value$plusargs("phase=%f", phase_ps))
            phase_ps = 0.0;
        if (!$value$plusargs("skip=%d", rx_index))
            rx_index = 0;
        if (!$value$plusargs("start=%d", start_phase))
            start_phase = 0;
        #(10000.0 + phase_ps);
        forever begin
            #62.5 ck_rx = 1'b1;
            #62.5 ck_rx = 1'b0;
        end
    end

    logic [3:0] even_decisions = '0;
    logic [3:0] odd_decisions = '0;

    always @(posedge ck_rx) begin
        #20;
        even_decisions = {serial[rx_index], even_decisions[3:1]};
        rx_time[rx_index] = $realtime;
    end

    always @(negedge ck_rx) begin
        #20;
        odd_decisions = {serial[rx_index + 1], odd_decisions[3:1]};
        rx_time[rx_index + 1] = $realtime;
        rx_index += 2;
    end

    // rx_div raises ck2 on every fourth rising edge from its start phase, and the demuxes hand
    // over the last four decisions of each slicer together, 60 ps after that edge
    int         rising_edges = 0;
    logic [7:0] group;

    always @(posedge ck_rx) begin
        if (rising_edges % 4 == start_phase)
            ck2 = 1'b1;
        else if (rising_edges % 4 == (start_phase + 2) % 4)
            ck2 = 1'b0;
        rising_edges++;
    end

    always @(posedge ck2) begin
        group = {odd_decisions, even_decisions};
        #60 rx_stream = group;
    end

    // checks
    int  base;
    int  order_offset;
    int  order_matches;
    int  mismatches;
    int  gaps;
    int  words_seen;
    real latency;
    real worst_latency;
    bit  found;

    initial begin
        rst_n = 1'bx;
        rst_n = 1'b0;
        #3100 rst_n = 1'b1;
        wait (sent_count == 48);

        // bit order: the serial bits must be the sent words, bit 0 first
        order_matches = 0;
        order_offset = -1;
        for (int offset = 0; offset < 32 * 6; offset++) begin
            found = 1'b1;
            for (int n = 0; n < 32 * 32; n++)
                if (serial[offset + n] !== sent[n / 32][n % 32])
                    found = 1'b0;
            if (found) begin
                order_matches++;
                order_offset = offset;
            end
        end
        $display("order_matches = %0d", order_matches);

        // the first valid word with slip 0 names its place in the serial stream
        @(posedge ck_word);
        #1;
        while (!valid) begin
            @(posedge ck_word);
            #1;
        end
        base = -1;
        for (int start = 0; start < rx_index && base < 0; start++) begin
            found = 1'b1;
            for (int n = 0; n < 32; n++)
                if (serial[start + n] !== word[n])
                    found = 1'b0;
            if (found)
                base = start;
        end
        slip = 5'((32 - (base - order_offset) % 32) % 32);
        $display("slip = %0d", slip);

        // every later word must be a sent word, with no gap in the reads
        mismatches = 0;
        gaps = 0;
        words_seen = 0;
        worst_latency = 0.0;
        repeat (16) @(posedge ck_word);
        while (words_seen < WORDS - 80) begin
            @(posedge ck_word);
            #1;
            if (!valid) begin
                gaps++;
            end else begin
                base = -1;
                for (int w = 0; w < sent_count && base < 0; w++)
                    if (sent[w] === word)
                        base = w;
                if (base < 0) begin
                    mismatches++;
                end else begin
                    // from the word's last bit at the slicer to the word at the FIFO output
                    latency = ($realtime - rx_time[order_offset + 32 * base + 31]) / 2000.0;
                    if (latency > worst_latency)
                        worst_latency = latency;
                end
                words_seen++;
            end
        end
        $display("words_checked = %0d", words_seen);
        $display("word_mismatches = %0d", mismatches);
        $display("read_gaps = %0d", gaps);
        $display("overflow = %0d", overflow);
        $display("underflow = %0d", underflow);
        $display("latency_words = %.2f", worst_latency);
        $finish;
    end

endmodule
