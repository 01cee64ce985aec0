// ============================================================================
// lt_sar.sv   SAR controller clocked by the comparator's valid
// ============================================================================
module lt_sar (
    input  logic       rst_n,
    input  logic       sample,
    input  logic       dec,
    input  logic       valid,
    output logic       late,
    output logic       done,
    output logic [9:0] dout,
    output logic [9:0] dac_n,
    output logic [9:0] dac_p
);

    localparam logic [9:0] START = 10'b10_0000_0000;

    logic       clear;
    logic [9:1] trial;
    logic       first;
    logic       last;
    logic [9:0] pick;
    logic [9:0] arm;
    logic [9:0] guess;
    logic [9:0] word_done;
    logic [9:0] word_cut;
    logic       mark_done;
    logic       mark_cut;

    assign clear = sample | ~rst_n;

    // Position in the conversion
    // The bit under test is at VREF on both sides and a decided bit on one
    // side only, so the DAC registers double as the step counter. C0 is set
    // on one side after the ninth decision.
    assign trial = dac_p[9:1] & dac_n[9:1];
    assign first = trial[9];
    assign last  = dac_p[0] | dac_n[0];

    // DAC move for this decision
    assign pick = last ? '0 : {trial[9:2], 1'b0, trial[1]};
    assign arm  = last ? '0 : {1'b0, trial[9:2], 1'b0};

    // SAR register value, undecided bits at their trial value
    assign guess = last ? {dac_p[9:2], dac_p[0], 1'b1} : dac_p;

    // Bit cycle
    always_ff @(posedge valid or posedge clear) begin
        if (clear) begin
            dac_p <= START;
            dac_n <= START;
            done  <= 1'b0;
        end else begin
            for (int i = 0; i < 10; i++) begin
                dac_p[i] <= pick[i] ? dec  : dac_p[i] | arm[i];
                dac_n[i] <= pick[i] ? ~dec : dac_n[i] | arm[i];
            end
            done  <= last;
        end
    end

    // Output word
    // word_cut reloads on every SAMPLE rise and word_done copies it on the
    // first decision, so both inputs of the dout multiplexer already agree
    // whenever late changes and the select cannot glitch dout.
    always_ff @(posedge valid or negedge rst_n) begin
        if (!rst_n) begin
            word_done <= '0;
            mark_done <= 1'b0;
        end else if (first) begin
            word_done <= word_cut;
        end else if (last && !done) begin
            word_done <= {dac_p[9:2], dac_p[0], dec};
            mark_done <= mark_cut;
        end
    end

    // Conversion cut short
    // These flops sample done and the DAC registers on the same SAMPLE edge
    // that clears them, so they rely on the reset-to-Q delay for hold.
    always_ff @(posedge sample or negedge rst_n) begin
        if (!rst_n) begin
            word_cut <= '0;
            mark_cut <= 1'b0;
        end else if (done) begin
            word_cut <= word_done;
        end else begin
            word_cut <= guess;
            mark_cut <= ~mark_done;
        end
    end

    // The marks differ from a cut until the next finished conversion
    assign late = mark_cut ^ mark_done;
    assign dout = late ? word_cut : word_done;

endmodule
