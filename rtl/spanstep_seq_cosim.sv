`timescale 1ns/1ps
// ==============================================================================
// spanstep_seq_cosim.sv   sequencer with one input and one output vector
// ==============================================================================
// ngspice's d_cosim maps one input vector and one output vector to the
// instance's node lists, so the ports are packed here.

module spanstep_seq_cosim (
    input  logic [6:0] ins,
    output logic [5:0] outs
);

    spanstep_seq sequencer (
        .clk   (ins[0]),
        .rst_n (ins[1]),
        .code  (ins[6:2]),
        .d     (outs[4:0]),
        .busy  (outs[5])
    );

endmodule
