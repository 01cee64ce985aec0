// ============================================================================
// sarbench.sv   lt_sar in a behavioural self-timed converter
// ============================================================================
`timescale 1ns / 1ps

module sarbench;

    // ------------------------------------------------------------------------
    // Converter
    // ------------------------------------------------------------------------
    localparam real VREF    = 1.6;
    localparam real LSB     = VREF / 512.0;
    localparam real ATTEN   = 0.87;          // C_array / (C_array + C_parasitic)
    localparam real PERIOD  = 100.0;
    localparam real TRACK   = 25.0;

    // Loop timing, close to the tt transistor runs
    localparam real T_FIRST  = 4.5;          // sampling edge to the first clkc
    localparam real T_DECIDE = 0.4;          // clkc to dec
    localparam real T_VALID  = 0.3;          // dec to valid
    localparam real T_HIGH   = 0.6;          // valid width
    localparam real T_WAIT   = 1.6;          // step toggled to the next clkc
    localparam int  STEP_POLLS = 40;         // 4 ns for step to follow valid

    localparam logic [9:0] START = 10'b10_0000_0000;

    logic       rst_n;
    logic       sample;
    logic       dec;
    logic       dec_b;
    logic       valid;
    logic       late;
    logic       done;
    logic       step;
    logic [9:0] dout;
    logic [9:0] dac_n;
    logic [9:0] dac_p;

    lt_sar dut (.*);

    // The SR latch gives both polarities
    assign dec_b = ~dec;

    real vin;                                // VINP - VINN at the sampling edge
    int  checks;
    int  failures;
    int  conversions;
    int  decisions;
    int  limit;                              // decisions before the loop stalls

    // Reference state of the array, moved by the switching table
    logic [9:0] table_p;
    logic [9:0] table_n;
    logic [9:0] decided;

    // ------------------------------------------------------------------------
    // Switching equations
    // ------------------------------------------------------------------------
    // Units at VREF on one side: C9 to C1 weigh 256 to 1, C0 weighs 1
    function automatic int units(input logic [9:0] bits);
        int total = int'(bits[0]);
        for (int i = 1; i < 10; i++)
            total += int'(bits[i]) << (i - 1);
        return total;
    endfunction

    // dV_top = a (VREF (Dp - Dn) / 512 - (VINP - VINN))
    function automatic real top_difference();
        return ATTEN * (VREF * real'(units(dac_p) - units(dac_n)) / 512.0 - vin);
    endfunction

    // top_n drives the positive input, so dec = 1 when dV_top is negative
    function automatic logic compare();
        return top_difference() < 0.0;
    endfunction

    function automatic int ideal(input real v);
        int code = $rtoi($floor(v / LSB)) + 512;
        if (code < 0)    code = 0;
        if (code > 1023) code = 1023;
        return code;
    endfunction

    // Decision k with its bit
    task automatic move(input int k, input logic bit_value);
        int t = 10 - k;
        if (k <= 8) begin
            if (bit_value) begin
                table_n[t] = 1'b0;
            end else begin
                table_p[t] = 1'b0;
            end
            table_p[t - 1] = 1'b1;
            table_n[t - 1] = 1'b1;
        end else if (k == 9) begin
            if (bit_value) table_p[0] = 1'b1;
            else           table_n[0] = 1'b1;
        end
    endtask

    // Decided bits, the next at its trial value 1, the rest 0
    function automatic logic [9:0] trial_word(input logic [9:0] bits, input int count);
        logic [9:0] word = '0;
        for (int i = 0; i < count; i++)
            word[9 - i] = bits[9 - i];
        if (count < 10)
            word[9 - count] = 1'b1;
        return word;
    endfunction

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 40)
                $display("FAIL t=%0.3f ns vin=%0.3f LSB %s", $realtime, vin / LSB, what);
        end
    endtask

    // ------------------------------------------------------------------------
    // Self-timed loop
    // ------------------------------------------------------------------------
    // clkc fires once valid has fallen and the DAC replica has followed
    // step, so a controller that stops toggling step stalls the loop.
    task automatic bit_cycles();
        logic previous;
        int   polls;

        #(T_FIRST);
        while (!sample && rst_n && !done && decisions < limit) begin
            previous = step;
            #(T_DECIDE);
            dec = compare();
            #(T_VALID);
            if (sample || !rst_n)
                break;
            valid = 1'b1;
            decisions++;
            decided[10 - decisions] = dec;
            move(decisions, dec);
            #0.05;
            check(dac_p == table_p, $sformatf("dac_p %b at decision %0d, table %b", dac_p, decisions, table_p));
            check(dac_n == table_n, $sformatf("dac_n %b at decision %0d, table %b", dac_n, decisions, table_n));
            check(done == (decisions == 10), $sformatf("done %b at decision %0d", done, decisions));
            #(T_HIGH - 0.05);
            valid = 1'b0;

            polls = 0;
            while (step == previous && polls < STEP_POLLS) begin
                #0.1;
                polls++;
            end
            if (step == previous && !done) begin
                check(1'b0, $sformatf("step did not follow decision %0d, loop stalled", decisions));
                break;
            end
            #(T_WAIT);
        end
    endtask

    // Tracking, then up to `count` decisions
    task automatic convert(input real v, input int count, output logic [10:0] seen);
        sample = 1'b1;
        #1;
        seen = {late, dout};
        check(dac_p == START && dac_n == START, "start state while tracking");
        check(!done && !step, "done and step low while tracking");
        #(TRACK - 1.0);

        vin = v;
        table_p = START;
        table_n = START;
        decided = '0;
        decisions = 0;
        limit = count;
        sample = 1'b0;
        bit_cycles();
        check(decisions == count, $sformatf("%0d decisions, %0d expected", decisions, count));
        if (count < 10)
            check(!done, "no done on a stalled conversion");
        conversions++;
    endtask

    // Finish the period that `convert` started
    task automatic align();
        real into = $realtime - $floor($realtime / PERIOD) * PERIOD;
        if (into > 0.0)
            #(PERIOD - into);
    endtask

    // ------------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------------
    real         inputs[$];
    logic [10:0] seen;
    logic [9:0]  held;
    real         v;

    initial begin
        rst_n = 1'b0;
        sample = 1'b1;
        dec = 1'b0;
        valid = 1'b0;
        checks = 0;
        failures = 0;
        conversions = 0;
        vin = 0.0;

        // Power-on reset
        #5;
        check(dout == '0 && !late && !done && !step, "reset clears dout, late, done and step");
        check(dac_p == START && dac_n == START, "reset gives the start state");
        #5 rst_n = 1'b1;
        align();

        // Ramp: every code transition from both sides, then beyond full scale
        for (int c = 1; c < 1024; c++) begin
            inputs.push_back((real'(c - 512) - 0.01) * LSB);
            inputs.push_back((real'(c - 512) + 0.01) * LSB);
        end
        inputs.push_back(-700.25 * LSB);
        inputs.push_back(700.75 * LSB);
        foreach (inputs[i]) begin
            convert(inputs[i], 10, seen);
            if (i > 0)
                check(seen == {1'b0, 10'(ideal(inputs[i - 1]))}, "word held after SAMPLE rises");
            check(int'(dout) == ideal(inputs[i]), $sformatf("dout %0d, ideal %0d", dout, ideal(inputs[i])));
            check(!late, "late low after a full conversion");
            align();
        end

        // Cut by SAMPLE after every number of decisions, then a full one
        for (int count = 0; count < 10; count++) begin
            v = (137.3 - 61.0 * count) * LSB;
            convert(v, count, seen);
            held = trial_word(decided, count);
            align();
            v = (-200.5 + 37.0 * count) * LSB;
            convert(v, 10, seen);
            check(seen == {1'b1, held},
                  $sformatf("cut at %0d decisions: late, dout %b, expected 1, %b", count, seen, held));
            check(!late && int'(dout) == ideal(v), "full conversion after a cut");
            align();
        end

        // Reset in mid-conversion, held through tracking
        for (int count = 1; count < 10; count += 4) begin
            convert((250.5 - 90.0 * count) * LSB, count, seen);
            rst_n = 1'b0;
            #1;
            check(dout == '0 && !late && !done && !step, $sformatf("reset after %0d decisions clears the outputs", count));
            check(dac_p == START && dac_n == START, $sformatf("reset after %0d decisions gives the start state", count));
            sample = 1'b1;
            align();
            #10 rst_n = 1'b1;
            align();
            v = (-33.5 + 71.0 * count) * LSB;
            convert(v, 10, seen);
            check(seen == '0, "reset word on dout during tracking");
            check(!late && int'(dout) == ideal(v), "full conversion after a reset");
            align();
        end

        $display("sarbench: conversions=%0d checks=%0d failures=%0d", conversions, checks, failures);
        $finish;
    end

endmodule
