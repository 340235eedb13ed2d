// Receive deserialiser: the eight 2 Gb/s streams of one lane to 32-bit words in the ck_word domain.
// The streams change just after a rising edge of ck2, so we take them on its falling edge, four
// groups of eight bits a word, and every fourth falling edge writes the assembled word into an
// eight-entry FIFO with Gray pointers. The ck_word reader starts once it sees START_LEVEL words,
// applies the slip across the last two words read, and flags an overflow or an underflow, each
// sticky until reset.
module rx_deser #(
    parameter int START_LEVEL = 2
) (
    input  logic        rst_n,
    input  logic        ck2,
    input  logic [7:0]  stream,
    input  logic [4:0]  slip,
    input  logic        ck_word,
    output logic [31:0] word,
    output logic        valid,
    output logic        advance,
    output logic        overflow,
    output logic        underflow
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

    // ck2 reset synchroniser
    // ck2 is unrelated to ck_word, and the slip absorbs where the slot count starts.
    logic [1:0] rx_reset_pipe;
    logic       rx_run;

    always_ff @(negedge ck2 or negedge rst_n) begin
        if (!rst_n)
            rx_reset_pipe <= '0;
        else
            rx_reset_pipe <= {rx_reset_pipe[0], 1'b1};
    end

    assign rx_run = rx_reset_pipe[1];

    // stream capture and word assembly
    // Stream s carries serial bit 2 (s mod 4) + s / 4 of each group of eight.
    logic [7:0]  captured;
    logic [7:0]  ordered;
    logic [31:0] assembly;
    logic [1:0]  slot;

    always_comb begin
        for (int s = 0; s < 8; s++)
            ordered[2 * (s % 4) + s / 4] = captured[s];
    end

    // The data registers have no reset. Their first contents are never read, because the FIFO
    // is written only once the slot count runs.
    always_ff @(negedge ck2) begin
        captured <= stream;
        assembly <= {ordered, assembly[31:8]};
    end

    always_ff @(negedge ck2 or negedge rx_run) begin
        if (!rx_run)
            slot <= '0;
        else
            slot <= slot + 2'd1;
    end

    // FIFO write
    // The assembly holds a whole word after slot 3, and the next edge writes it.
    logic [31:0] memory [8];
    logic [3:0]  write_bin;
    logic [3:0]  write_gray;
    logic [3:0]  read_gray;
    logic [3:0]  read_gray_meta;
    logic [3:0]  read_gray_write;
    logic [3:0]  write_level;
    logic        overflow_write;
    logic        write;

    assign write = slot == 2'd0;
    assign write_level = write_bin - from_gray(read_gray_write);

    always_ff @(negedge ck2 or negedge rx_run) begin
        if (!rx_run) begin
            read_gray_meta <= '0;
            read_gray_write <= '0;
            write_bin <= '0;
            write_gray <= '0;
            overflow_write <= 1'b0;
        end else begin
            read_gray_meta <= read_gray;
            read_gray_write <= read_gray_meta;
            if (write) begin
                write_bin <= write_bin + 4'd1;
                write_gray <= to_gray(write_bin + 4'd1);
                if (write_level == 4'd8)
                    overflow_write <= 1'b1;
            end
        end
    end

    // The writer never stalls, because both ends run at one word rate and a stall would drop
    // words. An overrun only sets the sticky flag. The first write after reset carries a partly
    // assembled word, which the slip search and the checkers pass over like any word before lock.
    always_ff @(negedge ck2) begin
        if (write)
            memory[write_bin[2:0]] <= assembly;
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
    logic [31:0] newest;
    logic [31:0] older;
    logic [63:0] window;

    // slip over the last two words read
    assign window = {newest, older};
    assign word = window[{1'b0, slip} +: 32];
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
            newest <= '0;
            older <= '0;
            advance <= 1'b0;
            overflow_pipe <= '0;
            underflow <= 1'b0;
        end else begin
            write_gray_meta <= write_gray;
            write_gray_read <= write_gray_meta;
            write_gray_last <= write_gray_read;
            advance <= write_gray_read != write_gray_last;
            overflow_pipe <= {overflow_pipe[0], overflow_write};
            running <= read;
            valid <= read;
            // A running reader that finds the FIFO empty has lost its receive clock.
            if (running && read_level == 4'd0)
                underflow <= 1'b1;
            if (read) begin
                newest <= memory[read_bin[2:0]];
                older <= newest;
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

    always @(negedge ck2 or negedge rx_run) begin
        if (rx_run)
            assert ($countones(gray_step) == 1)
                else $error("rx_deser: write pointer moved more than one Gray bit");
    end
`endif

endmodule
