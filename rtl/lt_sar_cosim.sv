// ============================================================================
// lt_sar_cosim.sv   lt_sar packed for ngspice d_cosim
// ============================================================================
// vlnggen reorders ports, so the wrapper has one input vector and packs the
// outputs into as few vectors as it can. The first node of each vector in the
// d_cosim instance line is its most significant bit. ngspice's Verilator shim
// reads an output bit with a 32-bit shift, so no vector may be wider than 32
// bits and step goes out alone. vlnggen lists dstep ahead of dvec
// (build/rtl/lt_sar_cosim_obj_dir/outputs.h).
module lt_sar_cosim (
    input  logic [4:0]  din,
    output logic [31:0] dvec,
    output logic        dstep
);

    logic       late;
    logic       done;
    logic       step;
    logic [9:0] dout;
    logic [9:0] dac_n;
    logic [9:0] dac_p;

    lt_sar sar (
        .rst_n  (din[4]),
        .sample (din[3]),
        .dec    (din[2]),
        .dec_b  (din[1]),
        .valid  (din[0]),
        .late   (late),
        .done   (done),
        .step   (step),
        .dout   (dout),
        .dac_n  (dac_n),
        .dac_p  (dac_p)
    );

    assign dvec  = {late, done, dout, dac_n, dac_p};
    assign dstep = step;

endmodule
