// ============================================================================
// decimator_bench.sv  self-checking bench of the sinc3 decimator
// ============================================================================

`timescale 1ns / 1ps

module decimator_bench;

    localparam int  RATIO    = 128;
    localparam int  TAPS     = 3 * RATIO - 2;
    localparam real PERIOD   = 500.0;
    localparam real JUDGE_AT = 200.0;
    localparam real RESET_AT = 300.0;
    localparam int  PRINTED  = 10;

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

    // ------------------------------------------------------------------------
    // Stream
    // ------------------------------------------------------------------------
    int bits[$];

    task automatic load_file(input string name);
        int    file;
        string line;

        file = $fopen(name, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", name);
        while ($fgets(line, file) != 0) begin
            while (line.len() > 0 && (line[line.len() - 1] == 8'd10 ||
                                      line[line.len() - 1] == 8'd13))
                line = line.substr(0, line.len() - 2);
            if (line == "1")
                bits.push_back(1);
            else if (line == "0")
                bits.push_back(-1);
            else
                $fatal(1, "line %0d of %s is not a bit", bits.size() + 1, name);
        end
        $fclose(file);
    endtask

    // ------------------------------------------------------------------------
    // Reference weights
    // ------------------------------------------------------------------------
    // Built by convolving three boxcars of RATIO ones, so that they share
    // nothing with the integrator and comb recursion of the RTL.
    longint triangle[2 * RATIO - 1];
    longint weight[TAPS];

    task automatic build_weights;
        longint total;

        foreach (triangle[index])
            triangle[index] = 0;
        for (int first = 0; first < RATIO; first++)
            for (int second = 0; second < RATIO; second++)
                triangle[first + second] += 1;

        foreach (weight[index])
            weight[index] = 0;
        foreach (triangle[index])
            for (int third = 0; third < RATIO; third++)
                weight[index + third] += triangle[index];

        total = 0;
        foreach (weight[index])
            total += weight[index];
        if (total != longint'(RATIO) ** 3)
            $fatal(1, "weights sum to %0d", total);
    endtask

    // Bits before the last reset release count as 0, as the decimator's
    // cleared state stands for an all-zero history.
    function automatic longint reference(input int last, input int taken);
        longint sum = 0;
        for (int delay = 0; delay < TAPS && delay < taken; delay++)
            sum += weight[delay] * bits[last - delay];
        return sum;
    endfunction

    // ------------------------------------------------------------------------
    // Judging
    // ------------------------------------------------------------------------
    int     outputs    = 0;
    int     full       = 0;
    int     mismatches = 0;
    int     unknown    = 0;
    longint lowest     = 0;
    longint highest    = 0;

    // Bits are tested one by one with !==, because Icarus 13 can take the
    // wrong branch on $isunknown of a concatenation inside a task.
    function automatic int unknown_bits(input logic [23:0] word);
        int found = 0;
        for (int position = 0; position < $bits(word); position++)
            if (word[position] !== 1'b0 && word[position] !== 1'b1)
                found++;
        return found;
    endfunction

    task automatic judge(input int last, input int taken);
        logic   expected;
        longint sum;

        expected = (taken % RATIO == 0);
        if (unknown_bits({valid, data}) > 0) begin
            unknown++;
            if (unknown <= PRINTED)
                $display("unknown output at bit %0d: valid %b data %b",
                         last, valid, data);
        end else if (valid !== expected) begin
            mismatches++;
            if (mismatches <= PRINTED)
                $display("mismatch at bit %0d: valid %b, expected %b",
                         last, valid, expected);
        end else if (valid) begin
            sum = reference(last, taken);
            if (outputs == 0 || sum < lowest)  lowest  = sum;
            if (outputs == 0 || sum > highest) highest = sum;
            outputs++;
            if (taken >= TAPS)
                full++;
            if (longint'(data) != sum) begin
                mismatches++;
                if (mismatches <= PRINTED)
                    $display("mismatch at bit %0d: data %0d, reference %0d",
                             last, data, sum);
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------
    // A pass runs from one DCLK fall to the next. Outputs are judged and
    // reset is moved mid-phase, well away from both DCLK edges.
    string path;
    string stream;
    int    count;
    int    late;
    int    again;
    real   gap_ns;
    real   change_ns;
    int    taken = 0;
    int    judged_bit;
    int    judged_taken;

    initial begin
        if (!$value$plusargs("count=%d", count))         count     = 1024;
        if (!$value$plusargs("late=%d", late))           late      = 0;
        if (!$value$plusargs("again=%d", again))         again     = -1;
        if (!$value$plusargs("gap_ns=%f", gap_ns))       gap_ns    = 6.0;
        if (!$value$plusargs("change_ns=%f", change_ns)) change_ns = 2.4;
        if (!$value$plusargs("stream=%s", stream))       stream    = "";

        if ($value$plusargs("bits=%s", path))
            load_file(path);
        else if (stream == "ones")
            repeat (count) bits.push_back(1);
        else if (stream == "zeros")
            repeat (count) bits.push_back(-1);
        else
            $fatal(1, "give +bits=FILE or +stream=ones or +stream=zeros");
        if (bits.size() == 0)
            $fatal(1, "the stream holds no bits");
        build_weights();

        #100 rst_n = 1'b0;

        judged_bit = -1;
        for (int index = 0; index <= bits.size(); index++) begin
            if (index < bits.size()) begin
                dout <= #(change_ns) (bits[index] > 0);
                dclk <= #(gap_ns) 1'b1;
            end

            #(JUDGE_AT);
            if (judged_bit >= 0)
                judge(judged_bit, judged_taken);
            if (index == bits.size())
                break;

            #(RESET_AT - JUDGE_AT);
            if (index == late || (again >= 0 && index == again + 2))
                rst_n = 1'b1;
            if (again >= 0 && index == again) begin
                rst_n = 1'b0;
                taken = 0;
            end

            #(PERIOD - RESET_AT) dclk = 1'b0;
            judged_bit = -1;
            if (rst_n) begin
                taken++;
                judged_bit   = index;
                judged_taken = taken;
            end
        end

        $display("bits = %0d", bits.size());
        $display("outputs = %0d", outputs);
        $display("full = %0d", full);
        $display("lowest = %0d", lowest);
        $display("highest = %0d", highest);
        $display("unknown = %0d", unknown);
        $display("mismatches = %0d", mismatches);
        $finish(0);
    end

endmodule
