// ============================================================================
// reset_tb.sv   unknown lt_sar outputs after reset
// ============================================================================
`timescale 1ns / 1ps

module reset_tb;

    logic       rst_n;
    logic       sample;
    logic       dec;
    logic       dec_b;
    logic       valid;
    wire        late;
    wire        done;
    wire        step;
    wire  [9:0] dout;
    wire  [9:0] dac_n;
    wire  [9:0] dac_p;

    lt_sar dut (.rst_n(rst_n), .sample(sample), .dec(dec), .dec_b(dec_b), .valid(valid),
                .late(late), .done(done), .step(step), .dout(dout), .dac_n(dac_n),
                .dac_p(dac_p));

    wire [32:0] outputs = {late, done, step, dout, dac_n, dac_p};

    // Output bits seen at x or z in this case
    logic [32:0] unknown;
    bit          toggling;

    task automatic look();
        for (int i = 0; i < 33; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                unknown[i] = 1'b1;
    endtask

    // Other inputs toggle at unrelated periods
    always #3.1  if (toggling) sample = ~sample;
    always #0.7  if (toggling) dec    = ~dec;
    always #0.9  if (toggling) dec_b  = ~dec_b;
    always #1.3  if (toggling) valid  = ~valid;

    // Reset from power-up with the other inputs held or toggling, then
    // released with them as they were
    task automatic trial(input string label, input logic level, input bit toggle);
        unknown  = '0;
        toggling = 1'b0;
        rst_n  = 1'bx;
        sample = 1'bx;
        dec    = 1'bx;
        dec_b  = 1'bx;
        valid  = 1'bx;
        #5;
        rst_n  = 1'b0;
        sample = level;
        dec    = level;
        dec_b  = level;
        valid  = level;
        toggling = toggle;
        #20;
        repeat (40) begin
            look();
            #0.5;
        end
        rst_n = 1'b1;
        repeat (80) begin
            #0.5;
            look();
        end
        toggling = 1'b0;
        $display("reset_tb: case=%s unknown=%0d bits=%b", label, $countones(unknown), unknown);
    endtask

    // One case a run, so that no case starts from a state another has set
    string name;

    initial begin
        if (!$value$plusargs("case=%s", name))
            name = "";
        if (name == "inputs_low")
            trial(name, 1'b0, 1'b0);
        else if (name == "inputs_high")
            trial(name, 1'b1, 1'b0);
        else if (name == "inputs_toggled")
            trial(name, 1'b0, 1'b1);
        else
            $display("reset_tb: unknown case '%s'", name);
        $finish;
    end

endmodule
