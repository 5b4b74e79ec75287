// ============================================================================
// chop_cosim.sv  channel logic inside ngspice, outputs logged
// ============================================================================

`timescale 1ns / 1ps

// d_cosim passes one input and one output vector, the first node of each
// bridge list on the top bit
module chop_cosim (
    input  logic [2:0] pins,
    output logic [0:0] chop_pin
);

    logic               dclk, rst_n, dout;
    logic               chop;
    logic signed [22:0] data;
    logic               valid;
    logic signed [23:0] chopped, removed;
    logic               chopped_valid;

    assign {dclk, rst_n, dout} = pins;
    assign chop_pin[0]         = chop;

    hall_logic logic_block (
        .dclk          (dclk),
        .rst_n         (rst_n),
        .dout          (dout),
        .chop          (chop),
        .data          (data),
        .valid         (valid),
        .chopped       (chopped),
        .removed       (removed),
        .chopped_valid (chopped_valid)
    );

    // ------------------------------------------------------------------------
    // Log, one line an event, bits counted from the reset release
    // ------------------------------------------------------------------------
    integer file;
    integer bit_index = -1;

    initial begin
        file = $fopen("chop_logic.txt", "w");
        if (file == 0)
            $fatal(1, "cannot write chop_logic.txt");
    end

    // Outputs are read at the rise after the fall that registered them, with
    // no delay of their own: every event that Icarus schedules makes ngspice
    // stop the analog solution at that instant.
    always @(negedge dclk)
        if (rst_n === 1'b1)
            bit_index = bit_index + 1;

    always @(posedge dclk) begin
        if (rst_n === 1'b1) begin
            if (valid !== 1'b0)
                $fdisplay(file, "output %0d %0d %b", bit_index, data, valid);
            if (chopped_valid !== 1'b0)
                $fdisplay(file, "chopped %0d %0d %0d %b", bit_index, chopped, removed, chopped_valid);
            $fflush(file);
        end
    end

    always @(chop) begin
        $fdisplay(file, "chop %0d %b %.3f", bit_index, chop, $realtime);
        $fflush(file);
    end

endmodule
