// ============================================================================
// lt_sar_cosim.sv   lt_sar packed for ngspice d_cosim
// ============================================================================
// vlnggen reorders ports, so the wrapper has one input and one output
// vector. The first node of each vector in the d_cosim instance line is its
// most significant bit.
module lt_sar_cosim (
    input  logic [3:0]  din,
    output logic [31:0] dvec
);

    logic       late;
    logic       done;
    logic [9:0] dout;
    logic [9:0] dac_n;
    logic [9:0] dac_p;

    lt_sar sar (
        .rst_n  (din[3]),
        .sample (din[2]),
        .dec    (din[1]),
        .valid  (din[0]),
        .late   (late),
        .done   (done),
        .dout   (dout),
        .dac_n  (dac_n),
        .dac_p  (dac_p)
    );

    assign dvec = {late, done, dout, dac_n, dac_p};

endmodule
