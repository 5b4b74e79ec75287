// ============================================================================
// sinc3_decimator.sv  sinc3 decimator by 128 of the bitstream
// ============================================================================

`timescale 1ns / 1ps

module sinc3_decimator (
    input  logic               dclk,
    input  logic               rst_n,
    input  logic               dout,
    output logic signed [22:0] data,
    output logic               valid
);

    localparam int RATIO = 128;
    localparam int WIDTH = 23;

    // DOUT changes in the gap, 2.4 to about 15 ns after DCLK falls, and holds
    // until the next gap. Every register therefore samples it on the falling
    // edge, with about 485 ns of setup and at least 2.4 ns of hold.

    // ------------------------------------------------------------------------
    // Integrators at the bit rate
    // ------------------------------------------------------------------------
    logic signed [WIDTH-1:0] sample;
    logic signed [WIDTH-1:0] integrator1, integrator2, integrator3;
    logic signed [WIDTH-1:0] next1, next2, next3;

    // The three adders are chained through their next values rather than
    // pipelined, so output k covers exactly bits 0 to 128 k - 1.
    always_comb begin
        sample = dout ? WIDTH'(1) : -WIDTH'(1);
        next1  = integrator1 + sample;
        next2  = integrator2 + next1;
        next3  = integrator3 + next2;
    end

    always_ff @(negedge dclk or negedge rst_n) begin
        if (!rst_n) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
        end else begin
            integrator1 <= next1;
            integrator2 <= next2;
            integrator3 <= next3;
        end
    end

    // ------------------------------------------------------------------------
    // Decimation count
    // ------------------------------------------------------------------------
    logic [$clog2(RATIO)-1:0] count;
    logic                     last;

    assign last = (count == RATIO - 1);

    always_ff @(negedge dclk or negedge rst_n) begin
        if (!rst_n)
            count <= '0;
        else
            count <= count + 1'b1;
    end

    // ------------------------------------------------------------------------
    // Combs at the output rate
    // ------------------------------------------------------------------------
    logic signed [WIDTH-1:0] delay1, delay2, delay3;
    logic signed [WIDTH-1:0] comb1, comb2, comb3;

    always_comb begin
        comb1 = next3 - delay1;
        comb2 = comb1 - delay2;
        comb3 = comb2 - delay3;
    end

    always_ff @(negedge dclk or negedge rst_n) begin
        if (!rst_n) begin
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            data   <= '0;
            valid  <= 1'b0;
        end else begin
            valid <= last;
            if (last) begin
                delay1 <= next3;
                delay2 <= comb1;
                delay3 <= comb2;
                data   <= comb3;
            end
        end
    end

endmodule
