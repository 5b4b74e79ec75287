// ============================================================================
// chop_reset.sv  unknown output bits of hall_logic after reset
// ============================================================================

`timescale 1ns / 1ps

module chop_reset;

    localparam real PERIOD  = 500.0;
    localparam real GAP     = 6.0;
    localparam real CHANGE  = 2.4;
    localparam int  HELD    = 4;
    localparam int  RUN     = 1200;
    localparam int  PRINTED = 10;

    logic               dclk  = 1'b1;
    logic               rst_n = 1'bx;
    logic               dout  = 1'bx;
    logic               chop;
    logic signed [22:0] data;
    logic               valid;
    logic signed [23:0] chopped;
    logic signed [23:0] removed;
    logic               chopped_valid;

    hall_logic dut (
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
    // Channel timing
    // ------------------------------------------------------------------------
    // One phase from a DCLK fall to the next, with the reset input set to
    // level in the middle of it
    task automatic phase(input logic value, input logic level);
        dout <= #(CHANGE) value;
        dclk <= #(GAP) 1'b1;
        #(PERIOD / 2) rst_n = level;
        #(PERIOD / 2) dclk  = 1'b0;
    endtask

    int seed = 1;

    function automatic logic random_bit;
        return 1'($random(seed));
    endfunction

    // ------------------------------------------------------------------------
    // Output bits judged after both edges
    // ------------------------------------------------------------------------
    logic        judging      = 1'b0;
    int          unknown_bits = 0;
    int          checked_bits = 0;
    int          chopped_seen = 0;
    logic [73:0] word;

    task automatic check_word(input string edge_name);
        word = {chop, valid, chopped_valid, data, chopped, removed};
        for (int position = 0; position < $bits(word); position++) begin
            checked_bits++;
            if (word[position] !== 1'b0 && word[position] !== 1'b1) begin
                unknown_bits++;
                if (unknown_bits <= PRINTED)
                    $display("unknown bit %0d of {chop, valid, chopped_valid, data, chopped, removed} after the %s at %0.3f us",
                             position, edge_name, $realtime / 1000.0);
            end
        end
    endtask

    always @(negedge dclk) begin
        #1;
        if (judging) begin
            check_word("fall");
            if (chopped_valid === 1'b1)
                chopped_seen++;
        end
    end

    always @(posedge dclk) begin
        #1;
        if (judging)
            check_word("rise");
    end

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        // Power-up: every register and the reset input unknown, DOUT too
        repeat (HELD) phase(1'bx, 1'bx);

        // Reset asserted while DOUT is unknown; DOUT turns known in the gap
        // before the release, so the first bit taken after it is known.
        phase(1'bx, 1'b0);
        judging = 1'b1;
        repeat (HELD - 1) phase(1'bx, 1'b0);
        phase(random_bit(), 1'b1);
        repeat (RUN) phase(random_bit(), 1'b1);

        // Reset asserted in mid-stream with DOUT known
        repeat (HELD) phase(random_bit(), 1'b0);
        phase(random_bit(), 1'b1);
        repeat (RUN) phase(random_bit(), 1'b1);

        #(PERIOD / 2);
        $display("checked_bits = %0d", checked_bits);
        $display("unknown_bits = %0d", unknown_bits);
        $display("chopped_outputs = %0d", chopped_seen);
        $finish(0);
    end

endmodule
