// ============================================================================
// chop_bench.sv  channel model in closed loop with hall_logic
// ============================================================================

`timescale 1ns / 1ps

module chop_bench;

    // Falls come at 6.5 us + k 0.5 us, so the release lands in the middle of
    // the phase before the fall at 20 us, the first bit of a model record.
    localparam real RELEASE_NS = 19750.0;
    localparam real MIDDLE_NS  = 250.0;
    localparam real SETTLE_NS  = 1.0;
    localparam int  SKEW_BIT   = 10;

    logic               rst_n;
    logic               dclk;
    logic               dout;
    logic               chop;
    logic signed [22:0] data;
    logic               valid;
    logic signed [23:0] chopped;
    logic signed [23:0] removed;
    logic               chopped_valid;

    hall_channel_model model (
        .chop (chop),
        .dclk (dclk),
        .dout (dout)
    );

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
    // Record of every DCLK edge
    // ------------------------------------------------------------------------
    int    file;
    logic  recording = 1'b0;
    int    falls     = 0;
    int    rises     = 0;
    int    bits      = 0;
    real   fall_ps, rise_ps;
    logic  taken, fall_reset, rise_reset;

    // DOUT and the reset level are taken at the fall itself, the outputs and
    // CHOP once the edge has passed through the registers.
    always @(negedge dclk) begin
        fall_ps    = $realtime * 1000.0;
        taken      = dout;
        fall_reset = rst_n;
        #(SETTLE_NS);
        if (recording) begin
            $fdisplay(file, "fall %0.0f %b %b %b %b %0d %b %0d %0d", fall_ps, fall_reset, taken,
                      chop, valid, data, chopped_valid, chopped, removed);
            falls++;
            if (fall_reset === 1'b1)
                bits++;
        end
    end

    always @(posedge dclk) begin
        rise_ps    = $realtime * 1000.0;
        rise_reset = rst_n;
        #(SETTLE_NS);
        if (recording) begin
            $fdisplay(file, "rise %0.0f %b %b", rise_ps, rise_reset, chop);
            rises++;
        end
    end

    // ------------------------------------------------------------------------
    // Bit count knocked out of step
    // ------------------------------------------------------------------------
    // The decimator and the sequencer each count bits from the release. A
    // release close to a DCLK fall can free them at different falls, which
    // +skew=N stands in for by moving the sequencer's count in bit SKEW_BIT.
    int         skew;
    logic [6:0] shifted;

    initial begin
        if (!$value$plusargs("skew=%d", skew)) skew = 0;
        if (skew != 0) begin
            wait (bits == SKEW_BIT + 1);
            #(MIDDLE_NS);
            shifted = dut.sequencer.position + skew;
            force dut.sequencer.position = shifted;
            #(SETTLE_NS) release dut.sequencer.position;
        end
    end

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------
    string path;
    int    count;
    int    again;
    int    held;

    initial begin
        if (!$value$plusargs("record=%s", path))
            $fatal(1, "give +record=FILE");
        if (!$value$plusargs("length=%d", count))
            $fatal(1, "give +length=N");
        if (!$value$plusargs("again=%d", again)) again = -1;
        if (!$value$plusargs("held=%d", held))   held  = 4;
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "cannot write %s", path);

        // Driven from X to 0 after time 0, so the logic sees a falling edge
        // of the reset.
        #1 rst_n = 1'b0;
        recording = 1'b1;
        #(RELEASE_NS - 1.0) rst_n = 1'b1;

        if (again >= 0) begin
            wait (bits == again + 1);
            #(MIDDLE_NS) rst_n = 1'b0;
            repeat (held) @(negedge dclk);
            #(MIDDLE_NS) rst_n = 1'b1;
        end

        wait (bits == count);
        #(MIDDLE_NS);
        $fclose(file);
        $display("falls = %0d", falls);
        $display("rises = %0d", rises);
        $display("bits = %0d", bits);
        $finish(0);
    end

endmodule
