// Counts unknown sequencer outputs from the first clock edge after power-on with rst_n low.
`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam int LineCycles = 77;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic line_start = 1'bx;
  logic [4:0] code = 5'bx;
  logic src = 1'bx;
  logic sel, pre, ref_line, cmp, wr, em, busy;
  logic [4:0] line_code;
  logic line_src;

  pixel_sequencer dut (.*);

  always #50 clk = !clk;

  // UNKNOWN OUTPUTS
  int checked = 0;
  int unknown_outputs = 0;
  bit checking = 1'b0;

  task automatic sample(input string moment);
    logic [12:0] outputs;
    string names [13] = '{"line_code[0]", "line_code[1]", "line_code[2]", "line_code[3]",
                          "line_code[4]", "line_src", "busy", "em", "wr", "cmp", "ref", "pre", "sel"};
    outputs = {sel, pre, ref_line, cmp, wr, em, busy, line_src, line_code};
    checked++;
    for (int bit_index = 0; bit_index < 13; bit_index++) begin
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
        unknown_outputs++;
        if (unknown_outputs <= 20)
          $display("unknown at %0d ns (%s): %s is %b", $time, moment, names[bit_index],
                   outputs[bit_index]);
      end
    end
  endtask

  // Just after each rising edge, and mid-cycle
  always @(posedge clk) if (checking) begin
    #1;
    sample("1 ns after a rising edge");
  end
  always @(negedge clk) if (checking) sample("mid-cycle");

  // STIMULUS
  // line_start, CODE and SRC are unknown whenever rst_n is low, as from a host that is still
  // starting.
  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic host_ready();
    line_start = 1'b0;
    code = 5'd21;
    src = 1'b1;
  endtask

  task automatic start_line(input int interval);
    line_start = 1'b1;
    cycles(1);
    line_start = 1'b0;
    cycles(interval - 1);
  endtask

  initial begin
    // Power-on: the first edge already counts
    checking = 1'b1;
    repeat (4) @(posedge clk);
    #20 host_ready();
    #10 rst_n = 1'b1;
    @(negedge clk);
    cycles(3);
    start_line(LineCycles + 10);

    // Reset mid-line, with line_start unknown through it
    start_line(30);
    #20 rst_n = 1'b0;
    line_start = 1'bx;
    code = 5'bx;
    src = 1'bx;
    repeat (3) @(posedge clk);
    #20 host_ready();
    #10 rst_n = 1'b1;
    @(negedge clk);
    cycles(3);
    start_line(LineCycles + 10);

    checking = 1'b0;
    $display("checked = %0d", checked);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
