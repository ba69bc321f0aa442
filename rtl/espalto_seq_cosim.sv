// Espalto sequencer for d_cosim

`timescale 1ns / 1ps

module espalto_seq_cosim (
    input  logic [3:0] in,
    output logic [2:0] out
);

    // ngspice fills each vector from its most significant bit, in the instance's node order
    espalto_seq seq (
        .tick(in[3]),
        .pd(in[2]),
        .rst_n(in[1]),
        .tm_strobe(in[0]),
        .chop_en(out[2]),
        .rrl_en(out[1]),
        .atest_en(out[0])
    );

endmodule
