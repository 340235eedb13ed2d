// Register block on a 32-bit word bus: settings, the clock lane's code override and status. Each
// data lane keeps its own code overrides and error count in its block, so here a lane's code or
// error address only becomes that lane's write strobe or read select. Each lane block also keeps
// its own copy of the transmit word and the timing settings, written on the same strobe as the
// copy here, so that no wide settings bus crosses the die; this copy serves the sequencer, the
// clock lane and the read data.
module ctrl_regs #(
    parameter int LANES = 8,
    parameter bit DUTY_DET_STEPS_UP = 1'b0
) (
    input  logic                   clk,
    input  logic                   rst_n,

    // bus
    input  logic [7:0]             reg_addr,
    input  logic [31:0]            reg_wdata,
    input  logic                   reg_write,
    output logic [31:0]            reg_rdata,

    // settings
    output logic                   restart,
    output logic                   prbs15,
    output logic                   duty_steps_up,
    output logic                   pattern_force,
    output logic [2:0]             forced_pattern,
    output logic [15:0]            bias_wait,
    output logic [7:0]             ignore_words,
    output logic [7:0]             dwell_words,
    output logic [7:0]             average_words,
    output logic [7:0]             settle_cycles,
    output logic [15:0]            check_words,

    // the clock lane's override, which has only its dcc code
    output logic                   clock_override,
    output logic [4:0]             clock_dcc_forced,
    input  logic [4:0]             clock_dcc_code,

    // the data lanes' writes and reads, which their own blocks carry out
    output logic [LANES-1:0]       tx_write,
    output logic [LANES-1:0]       rx_write,
    output logic                   override_write,
    output logic                   tx_word_write,
    output logic                   timing_write,
    output logic [LANES-1:0]       errors_clear,
    output logic [LANES-1:0]       read_select,
    output logic [1:0]             read_page,
    input  logic [32*LANES-1:0]    lane_words,
    input  logic [LANES-1:0]       tx_override,
    input  logic [LANES-1:0]       rx_override,

    // status
    input  logic                   link_up,
    input  logic [3:0]             step,
    input  logic [3:0]             cause,
    input  logic [3:0]             cause_lane,
    input  logic                   cause_slicer,
    input  logic [LANES-1:0]       overflow,
    input  logic [LANES-1:0]       underflow,
    input  logic [LANES:0]         duty_pinned,
    input  logic [2*LANES-1:0]     offset_pinned
);

    localparam logic [31:0] IDENTITY = 32'h4c56_0001;

    localparam logic [7:0] ADDR_ID = 8'h00;
    localparam logic [7:0] ADDR_CONTROL = 8'h01;
    localparam logic [7:0] ADDR_STATUS = 8'h02;
    localparam logic [7:0] ADDR_FLAGS = 8'h03;
    localparam logic [7:0] ADDR_OFFSET_FLAGS = 8'h04;
    localparam logic [7:0] ADDR_TX_WORD = 8'h05;
    localparam logic [7:0] ADDR_BIAS_WAIT = 8'h06;
    localparam logic [7:0] ADDR_TIMING = 8'h07;
    localparam logic [7:0] ADDR_CHECK_WORDS = 8'h08;
    localparam logic [7:0] ADDR_OVERRIDE = 8'h09;
    localparam logic [3:0] PAGE_TX_CODES = 4'h1;
    localparam logic [3:0] PAGE_RX_CODES = 4'h2;
    localparam logic [3:0] PAGE_ERRORS = 4'h3;
    localparam logic [3:0] PAGE_WINDOW = 4'h4;

    logic [31:0] tx_word;
    logic [3:0]  page;
    logic [3:0]  index;
    logic [31:0] read_value;
    logic [31:0] lane_read;

    assign page = reg_addr[7:4];
    assign index = reg_addr[3:0];

    // settings and the clock lane's override
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            restart <= 1'b0;
            prbs15 <= 1'b0;
            duty_steps_up <= DUTY_DET_STEPS_UP;
            pattern_force <= 1'b0;
            forced_pattern <= '0;
            tx_word <= '0;
            bias_wait <= 16'd256;
            ignore_words <= ctrl_defaults::IGNORE_WORDS;
            dwell_words <= ctrl_defaults::DWELL_WORDS;
            average_words <= ctrl_defaults::AVERAGE_WORDS;
            settle_cycles <= ctrl_defaults::SETTLE_CYCLES;
            check_words <= 16'd256;
            clock_override <= 1'b0;
            clock_dcc_forced <= 5'd16;
        end else begin
            restart <= reg_write && reg_addr == ADDR_CONTROL && reg_wdata[0];
            if (reg_write) begin
                case (reg_addr)
                    ADDR_CONTROL: begin
                        prbs15 <= reg_wdata[1];
                        duty_steps_up <= reg_wdata[2];
                        forced_pattern <= reg_wdata[6:4];
                        pattern_force <= reg_wdata[7];
                    end
                    ADDR_TX_WORD: tx_word <= reg_wdata;
                    ADDR_BIAS_WAIT: bias_wait <= reg_wdata[15:0];
                    ADDR_TIMING: begin
                        ignore_words <= reg_wdata[7:0];
                        dwell_words <= reg_wdata[15:8];
                        average_words <= reg_wdata[23:16];
                        settle_cycles <= reg_wdata[31:24];
                    end
                    ADDR_CHECK_WORDS: check_words <= reg_wdata[15:0];
                    ADDR_OVERRIDE: clock_override <= reg_wdata[LANES];
                    default: ;
                endcase

                // a code write takes over the clock lane's code from its loop
                if (page == PAGE_TX_CODES && int'(index) == LANES) begin
                    clock_override <= 1'b1;
                    clock_dcc_forced <= reg_wdata[4:0];
                end
            end
        end
    end

    // lane strobes
    // The lanes take the bus's write data as it is.
    assign override_write = reg_write && reg_addr == ADDR_OVERRIDE;
    assign tx_word_write = reg_write && reg_addr == ADDR_TX_WORD;
    assign timing_write = reg_write && reg_addr == ADDR_TIMING;

    for (genvar l = 0; l < LANES; l++) begin : lane_strobes
        logic addressed;

        assign addressed = int'(index) == l;
        assign tx_write[l] = reg_write && page == PAGE_TX_CODES && addressed;
        assign rx_write[l] = reg_write && page == PAGE_RX_CODES && addressed;
        assign errors_clear[l] = restart || (reg_write && page == PAGE_ERRORS && addressed);
        assign read_select[l] = addressed && page >= PAGE_TX_CODES && page <= PAGE_WINDOW;
    end

    assign read_page = 2'(page - PAGE_TX_CODES);

    // read data, one cycle after the address
    // Every lane's word is zero unless it is selected.
    always_comb begin
        lane_read = '0;
        for (int l = 0; l < LANES; l++)
            lane_read = lane_read | lane_words[32 * l +: 32];
    end

    always_comb begin
        read_value = '0;
        case (reg_addr)
            ADDR_ID: read_value = IDENTITY;
            ADDR_CONTROL: read_value = {24'd0, pattern_force, forced_pattern, 1'b0, duty_steps_up, prbs15, 1'b0};
            ADDR_STATUS: read_value = {15'd0, cause_slicer, cause_lane, cause, step, 3'd0, link_up};
            ADDR_FLAGS: read_value = 32'(duty_pinned) << 16 | 32'(underflow) << 8 | 32'(overflow);
            ADDR_OFFSET_FLAGS: read_value = 32'(offset_pinned);
            ADDR_TX_WORD: read_value = tx_word;
            ADDR_BIAS_WAIT: read_value = {16'd0, bias_wait};
            ADDR_TIMING: read_value = {settle_cycles, average_words, dwell_words, ignore_words};
            ADDR_CHECK_WORDS: read_value = {16'd0, check_words};
            ADDR_OVERRIDE: read_value = 32'(rx_override) << 16 | 32'({clock_override, tx_override});
            default: read_value = lane_read;
        endcase
        if (page == PAGE_TX_CODES && int'(index) == LANES)
            read_value[4:0] = clock_dcc_code;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reg_rdata <= '0;
        else
            reg_rdata <= read_value;
    end

endmodule
