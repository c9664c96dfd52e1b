// ============================================================================
// seq_dcosim.sv  One-vector wrapper of seq for d_cosim
// ============================================================================
// ngspice's Icarus shim maps each vector onto the ports big-endian: the first
// node of the input vector is din[19], the first of the output vector dout[3].
`timescale 1ns/1ps

module seq_dcosim (
    input  logic [19:0] din,
    output logic [3:0]  dout
);
    seq u_seq (
        .clk        (din[19]),
        .rst_n      (din[18]),
        .test_en    (din[17]),
        .start      (din[16]),
        .hold_cycles(din[15:0]),
        .stretch    (dout[3]),
        .tsel       (dout[2]),
        .tbuf_en    (dout[1]),
        .busy       (dout[0])
    );
endmodule
