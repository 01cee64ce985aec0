// ============================================================================
// lt_sar.sv   SAR controller clocked by the comparator's valid
// ============================================================================
module lt_sar (
    input  logic       rst_n,
    input  logic       sample,
    input  logic       dec,
    input  logic       dec_b,
    input  logic       valid,
    output logic       late,
    output logic       done,
    output logic       step,
    output logic [9:0] dout,
    output logic [9:0] dac_n,
    output logic [9:0] dac_p
);

    logic       clear;
    logic       started;
    logic [8:0] later;
    logic       drop_p9;
    logic       drop_n9;
    logic [8:0] low_p;
    logic [8:0] low_n;
    logic [9:0] select;
    logic       first;
    logic       last;
    logic [9:0] pick;
    logic [9:0] arm;
    logic [9:0] guess;
    logic [9:0] word_done;
    logic [9:0] word_cut;
    logic       mark_done;
    logic       mark_cut;
    (* keep *) logic load_lsb;
    (* keep *) logic hold_lsb;

    assign clear = sample | ~rst_n;

    // Position in the conversion
    // A one-hot register marks the decision in progress, select[9] the first
    // and select[0] the tenth. Being a register, it reaches every DAC
    // multiplexer long before dec does, so dec passes one multiplexer only.
    // select[9] and C9 are stored inverted, because the kit's set flops are
    // 0.4 ns slower from clock to Q than its reset flops at ss_100C_1v60.
    assign select = {~started, later};
    assign first = select[9];
    assign last  = select[0];

    // DAC move for this decision
    // The ninth decision leaves C1 at VREF on both sides and sets C0 on one.
    assign pick = {select[9:2], 1'b0, select[1]};
    assign arm  = {1'b0, select[9:2], 1'b0};

    // SAR register value, undecided bits at their trial value
    assign guess = last ? {dac_p[9:2], dac_p[0], 1'b1} : dac_p;

    // Bit cycle
    always_ff @(posedge valid or posedge clear) begin
        if (clear) begin
            started     <= 1'b0;
            later       <= '0;
            drop_p9     <= 1'b0;
            drop_n9     <= 1'b0;
            low_p       <= '0;
            low_n       <= '0;
            done        <= 1'b0;
            step        <= 1'b0;
        end else begin
            for (int i = 0; i < 9; i++) begin
                low_p[i] <= pick[i] ? dec   : low_p[i] | arm[i];
                low_n[i] <= pick[i] ? dec_b : low_n[i] | arm[i];
            end
            drop_p9 <= first ? dec_b : drop_p9;
            drop_n9 <= first ? dec   : drop_n9;
            started <= 1'b1;
            later   <= last ? later : select[9:1];
            done    <= done | last;
            step    <= ~step;
        end
    end

    assign dac_p = {~drop_p9, low_p};
    assign dac_n = {~drop_n9, low_n};

    // Output word
    // word_cut reloads on every SAMPLE rise and word_done copies it on the
    // first decision, so both inputs of the dout multiplexer already agree
    // whenever late changes and the select cannot glitch dout.
    always_ff @(posedge valid or negedge rst_n) begin
        if (!rst_n) begin
            word_done[9:1] <= '0;
            mark_done      <= 1'b0;
        end else if (first) begin
            word_done[9:1] <= word_cut[9:1];
        end else if (load_lsb) begin
            word_done[9:1] <= {dac_p[9:2], dac_p[0]};
            mark_done      <= mark_cut;
        end
    end

    // The tenth decision reaches its register through one multiplexer
    assign load_lsb = last & ~done;
    assign hold_lsb = first ? word_cut[0] : word_done[0];

    always_ff @(posedge valid or negedge rst_n) begin
        if (!rst_n) begin
            word_done[0] <= 1'b0;
        end else begin
            word_done[0] <= load_lsb ? dec : hold_lsb;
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
