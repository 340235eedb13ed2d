// Register block on a 32-bit word bus: settings, code overrides, status and PRBS error counts
module ctrl_regs #(
    parameter int LANES = 8,
    parameter bit DUTY_DET_STEPS_UP = 1'b0,
    parameter logic [7:0] IGNORE_WORDS = 8'd10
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
    output logic [31:0]            tx_word,
    output logic [15:0]            bias_wait,
    output logic [7:0]             ignore_words,
    output logic [7:0]             dwell_words,
    output logic [7:0]             average_words,
    output logic [7:0]             settle_cycles,
    output logic [15:0]            check_words,

    // overrides
    output logic [LANES:0]         tx_override,
    output logic [LANES-1:0]       rx_override,
    output logic [5*(LANES+1)-1:0] dcc_forced,
    output logic [3*LANES-1:0]     post_forced,
    output logic [6*LANES-1:0]     deskew_forced,
    output logic [6*LANES-1:0]     trim_rise_forced,
    output logic [6*LANES-1:0]     trim_fall_forced,
    output logic [5*LANES-1:0]     slip_forced,

    // codes as applied
    input  logic [5*(LANES+1)-1:0] dcc_code,
    input  logic [3*LANES-1:0]     post_code,
    input  logic [6*LANES-1:0]     deskew_code,
    input  logic [6*LANES-1:0]     trim_rise,
    input  logic [6*LANES-1:0]     trim_fall,
    input  logic [5*LANES-1:0]     slip,

    // status
    input  logic                   link_up,
    input  logic [3:0]             step,
    input  logic [3:0]             cause,
    input  logic [3:0]             cause_lane,
    input  logic                   cause_slicer,
    input  logic [LANES-1:0]       overflow,
    input  logic [LANES-1:0]       underflow,
    input  logic [LANES:0]         duty_pinned,
    input  logic [2*LANES-1:0]     offset_pinned,
    input  logic [7*LANES-1:0]     window_width,
    input  logic                   counting,
    input  logic [6*LANES-1:0]     check_errors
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

    logic [3:0]  page;
    logic [3:0]  index;
    logic [31:0] errors [LANES];
    logic [31:0] read_value;
    logic [31:0] error_count;

    assign page = reg_addr[7:4];
    assign index = reg_addr[3:0];

    // settings and overrides
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            restart <= 1'b0;
            prbs15 <= 1'b0;
            duty_steps_up <= DUTY_DET_STEPS_UP;
            pattern_force <= 1'b0;
            forced_pattern <= '0;
            tx_word <= '0;
            bias_wait <= 16'd256;
            ignore_words <= IGNORE_WORDS;
            dwell_words <= 8'd16;
            average_words <= 8'd4;
            settle_cycles <= 8'd32;
            check_words <= 16'd256;
            tx_override <= '0;
            rx_override <= '0;
            dcc_forced <= {(LANES + 1) {5'd16}};
            post_forced <= '0;
            deskew_forced <= {LANES {6'd32}};
            trim_rise_forced <= {LANES {6'd32}};
            trim_fall_forced <= {LANES {6'd32}};
            slip_forced <= '0;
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
                    ADDR_OVERRIDE: begin
                        tx_override <= reg_wdata[LANES:0];
                        rx_override <= reg_wdata[16 +: LANES];
                    end
                    default: ;
                endcase

                // a code write takes over that lane's codes from training
                if (page == PAGE_TX_CODES && int'(index) <= LANES) begin
                    tx_override[index] <= 1'b1;
                    dcc_forced[5 * index +: 5] <= reg_wdata[4:0];
                    if (int'(index) < LANES)
                        post_forced[3 * index +: 3] <= reg_wdata[10:8];
                end
                if (page == PAGE_RX_CODES && int'(index) < LANES) begin
                    rx_override[index[2:0]] <= 1'b1;
                    deskew_forced[6 * index +: 6] <= reg_wdata[5:0];
                    trim_rise_forced[6 * index +: 6] <= reg_wdata[13:8];
                    trim_fall_forced[6 * index +: 6] <= reg_wdata[21:16];
                    slip_forced[5 * index +: 5] <= reg_wdata[28:24];
                end
            end
        end
    end

    // error counts, saturating, cleared by a write or a restart
    for (genvar l = 0; l < LANES; l++) begin : lane_errors
        logic [32:0] sum;

        assign sum = {1'b0, errors[l]} + {27'd0, check_errors[6 * l +: 6]};

        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n)
                errors[l] <= '0;
            else if (restart || (reg_write && page == PAGE_ERRORS && int'(index) == l))
                errors[l] <= '0;
            else if (counting)
                errors[l] <= sum[32] ? '1 : sum[31:0];
        end
    end

    // read data, one cycle after the address
    assign error_count = errors[index[2:0]];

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
            ADDR_OVERRIDE: read_value = 32'(rx_override) << 16 | 32'(tx_override);
            default: ;
        endcase
        if (page == PAGE_TX_CODES && int'(index) <= LANES) begin
            read_value[4:0] = dcc_code[5 * index +: 5];
            if (int'(index) < LANES)
                read_value[10:8] = post_code[3 * index +: 3];
        end
        if (page == PAGE_RX_CODES && int'(index) < LANES) begin
            read_value[5:0] = deskew_code[6 * index +: 6];
            read_value[13:8] = trim_rise[6 * index +: 6];
            read_value[21:16] = trim_fall[6 * index +: 6];
            read_value[28:24] = slip[5 * index +: 5];
        end
        if (page == PAGE_ERRORS && int'(index) < LANES)
            read_value = error_count;
        if (page == PAGE_WINDOW && int'(index) < LANES)
            read_value[6:0] = window_width[7 * index +: 7];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reg_rdata <= '0;
        else
            reg_rdata <= read_value;
    end

endmodule
