// ============================================================================
// sar_tb.sv   self-checking testbench of lt_sar with an ideal comparator
// ============================================================================
`timescale 1ns / 1ps

module sar_tb;

    localparam logic [9:0] START = 10'b10_0000_0000;

    logic       rst_n;
    logic       sample;
    logic       dec;
    logic       dec_b;
    logic       valid;
    logic       late;
    logic       done;
    logic       stepped;
    logic [9:0] dout;
    logic [9:0] dac_n;
    logic [9:0] dac_p;

    real vin;
    int  checks;
    int  failures;
    int  conversions;

    lt_sar dut (.*, .step(stepped));

    // The decision latch gives both polarities
    assign dec_b = ~dec;

    // ------------------------------------------------------------------------
    // Reference models
    // ------------------------------------------------------------------------

    // Units at VREF on one side: C9..C1 weigh 256..1, C0 weighs 1
    function automatic int units(input logic [9:0] bits);
        int total = int'(bits[0]);
        for (int i = 1; i < 10; i++)
            total += int'(bits[i]) << (i - 1);
        return total;
    endfunction

    // Ideal comparator, threshold (Dp - Dn) LSB
    function automatic logic decide(input real v);
        return v >= real'(units(dac_p) - units(dac_n));
    endfunction

    // Ideal code of an input in LSB
    function automatic int ideal(input real v);
        int code = $rtoi($floor(v)) + 512;
        if (code < 0)    code = 0;
        if (code > 1023) code = 1023;
        return code;
    endfunction

    // Switching table, decision k with its bit
    task automatic move(input int k, input logic decision, inout logic [9:0] p, inout logic [9:0] n);
        int t = 10 - k;
        if (k <= 8) begin
            if (decision) begin
                p[t - 1] = 1'b1;
                n[t]     = 1'b0;
                n[t - 1] = 1'b1;
            end else begin
                n[t - 1] = 1'b1;
                p[t]     = 1'b0;
                p[t - 1] = 1'b1;
            end
        end else if (k == 9) begin
            if (decision) p[0] = 1'b1;
            else      n[0] = 1'b1;
        end
    endtask

    // SAR register after some decisions, undecided bits at their trial value
    function automatic logic [9:0] trial_word(input logic [9:0] bits, input int decided);
        logic [9:0] word = '0;
        for (int i = 0; i < decided; i++)
            word[9 - i] = bits[9 - i];
        if (decided < 10)
            word[9 - decided] = 1'b1;
        return word;
    endfunction

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL t=%0.3f ns vin=%0.2f %s", $realtime, vin, what);
        end
    endtask

    task automatic check_known(input string where);
        // The XOR of the outputs is x if any of them is x or z. Icarus 13 gave
        // $isunknown as 1 here with every output known.
        check((^{late, done, stepped, dout, dac_n, dac_p}) !== 1'bx, {"outputs known ", where});
    endtask

`ifndef GATE_LEVEL
    // The dout multiplexer may only switch between equal words
    always @(posedge valid)
        if (rst_n && !sample && dut.last && !done && late)
            check(dut.word_done == dut.word_cut, "words equal when late falls");

    always @(posedge sample)
        if (rst_n && !done && !late)
            check(dut.word_done == dut.word_cut, "words equal when late rises");
`endif

    // ------------------------------------------------------------------------
    // One conversion at 10 MS/s, cut short after `decisions` edges
    // ------------------------------------------------------------------------
    task automatic convert(input real v, input int decisions,
                           output logic [9:0] bits, output logic [10:0] seen);
        logic [9:0] p = START;
        logic [9:0] n = START;
        logic       decision;

        vin = v;
        bits = '0;

        // Tracking, the previous word is on dout from here on
        sample = 1'b1;
        #1;
        seen = {late, dout};
        check(dac_p == START && dac_n == START, "start state while tracking");
        check(!done, "done low while tracking");
        check(!stepped, "step low while tracking");
        check_known("while tracking");
        #24;

        // Conversion
        sample = 1'b0;
        #3;
        for (int k = 1; k <= decisions; k++) begin
            decision = decide(v);
            dec = decision;
            bits[10 - k] = decision;
            #1 valid = 1'b1;
            #0.5;
            move(k, decision, p, n);
            check(dac_p == p, $sformatf("dac_p %b after decision %0d, table %b", dac_p, k, p));
            check(dac_n == n, $sformatf("dac_n %b after decision %0d, table %b", dac_n, k, n));
            check(done == (k == 10), $sformatf("done %b after decision %0d", done, k));
            check(stepped == k[0], $sformatf("step %b after decision %0d", stepped, k));
            if (k < 10)
                check({late, dout} == seen, $sformatf("dout and late held at decision %0d", k));
            #0.5 valid = 1'b0;
            #2;
        end
        #(100 - 28 - 4 * decisions);
        conversions++;
    endtask

    // ------------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------------
    logic [9:0]  bits;
    logic [9:0]  held;
    logic [10:0] seen;
    real         inputs[$];

    initial begin
        rst_n  = 1'b0;
        sample = 1'b1;
        dec    = 1'b0;
        valid  = 1'b0;
        checks = 0;
        failures = 0;
        conversions = 0;
        vin = 0.0;

        // Power-on reset
        #5;
        check_known("in reset");
        check(dout == '0 && !late && !done, "reset clears dout, late and done");
        check(dac_p == START && dac_n == START, "reset gives the start state");
        #5 rst_n = 1'b1;

        // Every code at its lower edge and at mid-code, then beyond full scale
        for (int c = 0; c < 1024; c++) begin
            inputs.push_back(real'(c - 512));
            inputs.push_back(real'(c - 512) + 0.5);
        end
        inputs.push_back(-513.0);
        inputs.push_back(-700.25);
        inputs.push_back(512.0);
        inputs.push_back(700.75);
        foreach (inputs[i]) begin
            convert(inputs[i], 10, bits, seen);
            if (i > 0)
                check(seen == {1'b0, 10'(ideal(inputs[i - 1]))}, "word held after SAMPLE rises");
            check(done, "done after ten decisions");
            check(dout == ideal(inputs[i]), $sformatf("dout %0d, ideal %0d", dout, ideal(inputs[i])));
            check(!late, "late low after a full conversion");
            check_known("after a full conversion");
        end

        // Cut after every possible number of decisions, then a full conversion
        for (int d = 0; d < 10; d++) begin
            convert(137.3 - 61.0 * d, d, bits, seen);
            held = trial_word(bits, d);
            check(!done, "no done on a cut conversion");
            convert(-200.5 + 37.0 * d, 10, bits, seen);
            check(seen == {1'b1, held}, $sformatf("cut at %0d decisions: late, dout %b, expected 1, %b", d, seen, held));
            check(!late, "a full conversion clears late");
            check(dout == ideal(-200.5 + 37.0 * d), "full conversion after a cut");
        end

        // Two cuts in a row, then a full conversion
        convert(12.5, 4, bits, seen);
        held = trial_word(bits, 4);
        convert(-99.5, 7, bits, seen);
        check(seen == {1'b1, held}, "first of two cuts");
        held = trial_word(bits, 7);
        convert(301.5, 10, bits, seen);
        check(seen == {1'b1, held}, "second of two cuts");
        check(!late && dout == ideal(301.5), "full conversion after two cuts");

        // Valid edges after done change nothing
        held = dout;
        vin = -301.5;
        dec = 1'b0;
        #1 valid = 1'b1;
        #1 valid = 1'b0;
        dec = 1'b1;
        #1 valid = 1'b1;
        #1 valid = 1'b0;
        #1;
        check(done && !late && dout == held, "extra valid edges after done");

        // Reset in operation
        rst_n = 1'b0;
        #1;
        check(dout == '0 && !late && !done, "reset in operation");
        check_known("after a reset in operation");
        #5 rst_n = 1'b1;

        $display("sar_tb: conversions=%0d checks=%0d failures=%0d", conversions, checks, failures);
        $finish;
    end

endmodule
