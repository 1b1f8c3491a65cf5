// Packs the sequencer ports into one input and one output vector for d_cosim.
`timescale 1ns / 1ps

module pixel_sequencer_cosim (
  input  logic [8:0]  in,   // clk, rst_n, line_start, src, code[4:0]
  output logic [12:0] out   // sel, pre, ref, cmp, wr, em, busy, line_src, line_code[4:0]
);

  pixel_sequencer sequencer (
    .clk       (in[8]),
    .rst_n     (in[7]),
    .line_start(in[6]),
    .src       (in[5]),
    .code      (in[4:0]),
    .sel       (out[12]),
    .pre       (out[11]),
    .ref_line  (out[10]),
    .cmp       (out[9]),
    .wr        (out[8]),
    .em        (out[7]),
    .busy      (out[6]),
    .line_src  (out[5]),
    .line_code (out[4:0])
  );

endmodule
