// ============================================================================
// chop_sequencer.sv  CHOP sequence and chopped reading
// ============================================================================

`timescale 1ns / 1ps

module chop_sequencer #(
    parameter int HIGH_FIELD_PERCENT = 80
) (
    input  logic               dclk,
    input  logic               rst_n,
    input  logic signed [22:0] data,
    input  logic               valid,
    output logic               chop,
    output logic signed [23:0] chopped,
    output logic signed [23:0] removed,
    output logic               chopped_valid
);

    localparam int RATIO      = 128;
    localparam int BITS       = $clog2(RATIO);
    localparam int FULL_SCALE = RATIO ** 3;
    localparam int HIGH_FIELD = (FULL_SCALE * HIGH_FIELD_PERCENT + 99) / 100;

    // outputs passed before a conversion
    localparam int FIRST_WAIT = 3;
    localparam int SHORT_WAIT = 2;
    localparam int LONG_WAIT  = 6;

    // ------------------------------------------------------------------------
    // Schedule
    // ------------------------------------------------------------------------
    logic [BITS-1:0]          position;
    logic [2:0]               pending;
    logic                     taking;
    logic                     level;
    logic                     chop_next;
    logic                     high_field;

    assign high_field = (data >= HIGH_FIELD) || (data <= -HIGH_FIELD);

    // position counts with the decimator, so position RATIO - 1 is the fall
    // that takes the last bit of an output. A reset released close to a
    // DCLK fall can free the two counters at different falls, so position
    // is set again by every valid and the outputs are counted on valid.
    always_ff @(negedge dclk or negedge rst_n) begin
        if (!rst_n) begin
            position  <= '0;
            pending   <= 3'(FIRST_WAIT);
            taking    <= 1'b0;
            level     <= 1'b0;
            chop_next <= 1'b0;
        end else begin
            position <= valid ? BITS'(1) : position + 1'b1;
            taking   <= 1'b0;
            if (position == RATIO - 1 && pending == 0) begin
                taking    <= 1'b1;
                level     <= chop_next;
                chop_next <= ~chop_next;
            end
            if (taking)
                pending <= high_field ? 3'(LONG_WAIT) : 3'(SHORT_WAIT);
            else if (valid && pending != 0)
                pending <= pending - 1'b1;
        end
    end

    // The drive slots latch CHOP while they are off and close just before
    // DCLK falls, so CHOP is launched on the rising edge. It copies a
    // register of the falling edge with no logic between, because the path
    // has only the 4 to 6 ns while DCLK is low.
    always_ff @(posedge dclk or negedge rst_n) begin
        if (!rst_n)
            chop <= 1'b0;
        else
            chop <= chop_next;
    end

    // ------------------------------------------------------------------------
    // Chopped reading
    // ------------------------------------------------------------------------
    // CHOP toggles after every conversion, so the previous conversion is
    // always the latest one of the other level.
    logic signed [22:0] previous;
    logic               have_previous;

    always_ff @(negedge dclk or negedge rst_n) begin
        if (!rst_n) begin
            previous      <= '0;
            have_previous <= 1'b0;
            chopped       <= '0;
            removed       <= '0;
            chopped_valid <= 1'b0;
        end else begin
            chopped_valid <= 1'b0;
            if (taking) begin
                previous      <= data;
                have_previous <= 1'b1;
                if (have_previous) begin
                    chopped       <= level ? previous - data : data - previous;
                    removed       <= previous + data;
                    chopped_valid <= 1'b1;
                end
            end
        end
    end

endmodule
