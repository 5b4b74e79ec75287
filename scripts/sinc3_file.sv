// ============================================================================
// sinc3_file.sv  runs the sinc3 decimator on a file of bits
// ============================================================================

`timescale 1ns / 1ps

module sinc3_file;

    logic               dclk  = 1'b0;
    logic               rst_n = 1'b1;
    logic               dout  = 1'b0;
    logic signed [22:0] data;
    logic               valid;

    sinc3_decimator decimator (
        .dclk  (dclk),
        .rst_n (rst_n),
        .dout  (dout),
        .data  (data),
        .valid (valid)
    );

    string  path;
    integer file;
    integer status;
    string  line;
    integer index;

    initial begin
        if (!$value$plusargs("bits=%s", path)) begin
            $display("error: no +bits=FILE given");
            $fatal(1);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: cannot open %s", path);
            $fatal(1);
        end

        // The reset is pulsed from 1 because an initial value of 0 makes no
        // falling edge for the asynchronous reset.
        #10  rst_n = 1'b0;
        #100 rst_n = 1'b1;
        #140;

        // One bit a DCLK period, 2 MHz as in the channel
        index = 0;
        while (!$feof(file)) begin
            line = "";
            status = $fgets(line, file);
            if (status == 0)
                break;
            // Strip LF and CR
            while (line.len() > 0 && (line[line.len() - 1] == 8'd10 ||
                                      line[line.len() - 1] == 8'd13))
                line = line.substr(0, line.len() - 2);
            if (line != "0" && line != "1") begin
                $display("error: line %0d of %s is not a bit", index + 1, path);
                $fatal(1);
            end

            dclk = 1'b1;
            #5   dout = (line == "1");
            #245 dclk = 1'b0;
            #1;
            if (valid) begin
                if ($isunknown(data)) begin
                    $display("error: unknown output at bit %0d", index);
                    $fatal(1);
                end
                $display("valid %0d %0d", index, data);
            end
            #249;
            index = index + 1;
        end

        $fclose(file);
        $display("bits %0d", index);
        $finish(0);
    end

endmodule
