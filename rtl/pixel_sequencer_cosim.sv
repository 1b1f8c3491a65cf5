// Packs the sequencer ports into one input and one output vector for d_cosim.
`timescale 1ns / 1ps

module pixel_sequencer_cosim (
  input  logic [2:0] in,   // clk, rst_n, line_start
  output logic [6:0] out   // sel, pre, ref, cmp, wr, em, busy
);

  pixel_sequencer sequencer (
    .clk       (in[2]),
    .rst_n     (in[1]),
    .line_start(in[0]),
    .sel       (out[6]),
    .pre       (out[5]),
    .ref_line  (out[4]),
    .cmp       (out[3]),
    .wr        (out[2]),
    .em        (out[1]),
    .busy      (out[0])
  );

endmodule
