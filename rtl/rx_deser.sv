// Receive deserialiser: two 8 Gb/s slicer outputs to 32-bit words in the ck_word domain.
// Even bits shift in on the rising edge of ck_rx and odd bits on the falling edge, 16 a word each.
// A divide-by-16 word clock loads the word, applies the slip and writes an eight-entry FIFO with
// Gray pointers, and the ck_word reader starts once the FIFO is about half full.
module rx_deser #(
    parameter int START_LEVEL = 2
) (
    input  logic        rst_n,
    input  logic        ck_rx,
    input  logic        rx_even,
    input  logic        rx_odd,
    input  logic [4:0]  slip,
    input  logic        ck_word,
    output logic [31:0] word,
    output logic        valid,
    output logic        advance,
    output logic        overflow
);

    function automatic logic [3:0] to_gray(input logic [3:0] value);
        return value ^ (value >> 1);
    endfunction

    function automatic logic [3:0] from_gray(input logic [3:0] value);
        logic [3:0] result;
        result[3] = value[3];
        for (int i = 2; i >= 0; i--)
            result[i] = result[i + 1] ^ value[i];
        return result;
    endfunction

    // rising edge: even bits, word slot, word clock
    // Every path at 8 GHz is flop to flop or through one gate, because a flop alone takes about
    // 90 of the 125 ps at the slow corner. A Johnson counter of eight flops makes the word clock,
    // and a one-hot ring of 16 flops on the same reset marks each slot, so a ring flop can drive
    // a hold mux directly. The hold register is loaded in four groups of four on four slots, so
    // no select reaches more than four flops. Group g loads 3 - g slots early and so takes its
    // bits 3 - g places further up the shift register.
    logic [1:0]  rx_reset_pipe;
    logic        rx_run;
    logic [7:0]  slot;
    logic [15:0] ring;
    logic [15:0] even_shift;
    logic [15:0] even_hold;
    logic        word_clk;

    always_ff @(posedge ck_rx or negedge rst_n) begin
        if (!rst_n)
            rx_reset_pipe <= '0;
        else
            rx_reset_pipe <= {rx_reset_pipe[0], 1'b1};
    end

    assign rx_run = rx_reset_pipe[1];

    // The counters' reset is released by the synchroniser on ck_rx, so they start on a known edge
    // without a gate in their loops.
    always_ff @(posedge ck_rx or negedge rx_run) begin
        if (!rx_run) begin
            slot <= '0;
            ring <= 16'd1;
        end else begin
            slot <= {slot[6:0], !slot[7]};
            ring <= {ring[14:0], ring[15]};
        end
    end

    // The word clock's constraint sits on this gate. On the inverter behind the counter's flop,
    // which has only an inverted output, the tree builder crashed, because the flow clones a
    // clock net's inverters first. The gate passes slot[7] whenever the counter runs.
    assign word_clk = slot[7] && rx_run;

    // The data registers have no reset. Their first contents are never read, because the FIFO
    // is written only once the word clock runs.
    always_ff @(posedge ck_rx) begin
        even_shift <= {rx_even, even_shift[15:1]};
        for (int group = 0; group < 4; group++) begin
            if (ring[2 + group])
                for (int i = 4 * group; i < 4 * group + 4; i++)
                    even_hold[i] <= even_shift[i + 3 - group];
        end
    end

    // falling edge: odd bits
    // The word clock rises two ck_rx cycles after the even hold loads, so the odd register is two
    // bits longer and the word takes its oldest 16. The odd bits are sampled half a cycle after
    // their last shift and never pass through a rising-edge flop.
    logic [17:0] odd_shift;

    always_ff @(negedge ck_rx)
        odd_shift <= {rx_odd, odd_shift[17:1]};

    // word clock: word load, slip, FIFO write
    logic [31:0] raw;
    logic [31:0] previous;
    logic [63:0] window;
    logic [4:0]  slip_meta;
    logic [4:0]  slip_sync;
    logic [31:0] memory [8];
    logic [3:0]  write_bin;
    logic [3:0]  write_gray;
    logic [3:0]  read_gray;
    logic [3:0]  read_gray_meta;
    logic [3:0]  read_gray_write;
    logic [3:0]  write_level;
    logic        overflow_write;

    assign window = {raw, previous};
    assign write_level = write_bin - from_gray(read_gray_write);

    always_ff @(posedge word_clk or negedge rst_n) begin
        if (!rst_n) begin
            raw <= '0;
            previous <= '0;
            slip_meta <= '0;
            slip_sync <= '0;
            read_gray_meta <= '0;
            read_gray_write <= '0;
            write_bin <= '0;
            write_gray <= '0;
            overflow_write <= 1'b0;
        end else begin
            for (int i = 0; i < 16; i++) begin
                raw[2 * i] <= even_hold[i];
                raw[2 * i + 1] <= odd_shift[i];
            end
            previous <= raw;
            // the slip only changes while the sequencer ignores words, so its bits may cross
            // in different cycles
            slip_meta <= slip;
            slip_sync <= slip_meta;
            read_gray_meta <= read_gray;
            read_gray_write <= read_gray_meta;
            write_bin <= write_bin + 4'd1;
            write_gray <= to_gray(write_bin + 4'd1);
            if (write_level == 4'd8)
                overflow_write <= 1'b1;
        end
    end

    // The writer never stalls, because the two word clocks run at one rate and a stall would
    // drop words. An overrun only sets the sticky flag.
    always_ff @(posedge word_clk) begin
        memory[write_bin[2:0]] <= window[{1'b0, slip_sync} +: 32];
    end

    // ck_word: FIFO read
    logic [3:0] write_gray_meta;
    logic [3:0] write_gray_read;
    logic [3:0] write_gray_last;
    logic [3:0] read_bin;
    logic [3:0] read_level;
    logic       running;
    logic       read;
    logic [1:0] overflow_pipe;

    assign read_level = from_gray(write_gray_read) - read_bin;
    assign read = (running || read_level >= 4'(START_LEVEL)) && read_level != 4'd0;
    assign overflow = overflow_pipe[1];

    always_ff @(posedge ck_word or negedge rst_n) begin
        if (!rst_n) begin
            write_gray_meta <= '0;
            write_gray_read <= '0;
            write_gray_last <= '0;
            read_bin <= '0;
            read_gray <= '0;
            running <= 1'b0;
            valid <= 1'b0;
            word <= '0;
            advance <= 1'b0;
            overflow_pipe <= '0;
        end else begin
            write_gray_meta <= write_gray;
            write_gray_read <= write_gray_meta;
            write_gray_last <= write_gray_read;
            advance <= write_gray_read != write_gray_last;
            overflow_pipe <= {overflow_pipe[0], overflow_write};
            running <= read;
            valid <= read;
            if (read) begin
                word <= memory[read_bin[2:0]];
                read_bin <= read_bin + 4'd1;
                read_gray <= to_gray(read_bin + 4'd1);
            end
        end
    end

`ifndef SYNTHESIS
    logic [3:0] gray_step;

    assign gray_step = to_gray(write_bin + 4'd1) ^ write_gray;

    always @(posedge ck_word or negedge rst_n) begin
        if (rst_n)
            assert (!(read && read_level == 4'd0)) else $error("rx_deser: FIFO read while empty");
    end

    always @(posedge word_clk or negedge rst_n) begin
        if (rst_n)
            assert ($countones(gray_step) == 1)
                else $error("rx_deser: write pointer moved more than one Gray bit");
    end
`endif

endmodule
