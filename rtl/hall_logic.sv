// ============================================================================
// hall_logic.sv  decimator and chop sequencer of the channel
// ============================================================================

`timescale 1ns / 1ps

module hall_logic (
    input  logic               dclk,
    input  logic               rst_n,
    input  logic               dout,
    output logic               chop,
    output logic signed [22:0] data,
    output logic               valid,
    output logic signed [23:0] chopped,
    output logic signed [23:0] removed,
    output logic               chopped_valid
);

    sinc3_decimator decimator (
        .dclk  (dclk),
        .rst_n (rst_n),
        .dout  (dout),
        .data  (data),
        .valid (valid)
    );

    chop_sequencer sequencer (
        .dclk          (dclk),
        .rst_n         (rst_n),
        .data          (data),
        .valid         (valid),
        .chop          (chop),
        .chopped       (chopped),
        .removed       (removed),
        .chopped_valid (chopped_valid)
    );

endmodule
