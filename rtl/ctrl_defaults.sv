// Reset values of the timing settings. The top's register block and every lane block hold the
// settings, so both take their reset values from here.
package ctrl_defaults;
    localparam logic [7:0] IGNORE_WORDS = 8'd10;
    localparam logic [7:0] DWELL_WORDS = 8'd16;
    localparam logic [7:0] AVERAGE_WORDS = 8'd4;
    localparam logic [7:0] SETTLE_CYCLES = 8'd32;
endpackage
