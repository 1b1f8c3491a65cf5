// Steps one pixel row through reset, compensation, write and emission for each line.
`timescale 1ns / 1ps

module pixel_sequencer (
  input  logic clk,
  input  logic rst_n,
  input  logic line_start,
  input  logic [4:0] code,
  input  logic src,        // 0 for DIN, 1 for the code decoder
  output logic sel,
  output logic pre,
  output logic ref_line,  // REF row line, renamed because ref is a keyword
  output logic cmp,
  output logic wr,
  output logic em,
  output logic busy,
  output logic [4:0] line_code,
  output logic line_src
);

  // LINE STEPS, first cycle of each
  localparam int unsigned ResetStart      = 2;
  localparam int unsigned GuardAfterReset = 7;
  localparam int unsigned CompStart       = 8;
  localparam int unsigned GuardAfterComp  = 48;
  localparam int unsigned WriteStart      = 50;
  localparam int unsigned GuardAfterWrite = 70;
  localparam int unsigned SelectEnd       = 71;
  localparam int unsigned EmitStart       = 73;
  localparam int unsigned LineCycles      = 77;

  localparam logic [4:0] LastCode = 5'd16;

  logic [6:0] cycle;
  logic [6:0] next_cycle;
  logic       next_busy;
  logic       start;

  // The next line may start on the edge that ends this one, so lines can follow
  // each other every LineCycles cycles.
  assign start = line_start && (!busy || cycle == 7'(LineCycles - 1));

  // CYCLE COUNT
  always_comb begin
    next_cycle = cycle;
    next_busy  = busy;
    if (start) begin
      next_cycle = '0;
      next_busy  = 1'b1;
    end else if (busy) begin
      if (cycle == 7'(LineCycles - 1)) begin
        next_busy = 1'b0;
      end else begin
        next_cycle = cycle + 7'd1;
      end
    end
  end

  // REGISTERED ROW LINES
  // The lines are decoded from the next count and registered, so every line
  // changes on a clock edge and never glitches between guards.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle    <= '0;
      busy     <= 1'b0;
      sel      <= 1'b0;
      pre      <= 1'b0;
      ref_line <= 1'b0;
      cmp      <= 1'b0;
      wr       <= 1'b0;
      em       <= 1'b0;
    end else begin
      cycle <= next_cycle;
      busy  <= next_busy;
      if (next_busy) begin
        sel      <= next_cycle >= 7'(ResetStart) && next_cycle < 7'(SelectEnd);
        pre      <= next_cycle >= 7'(ResetStart) && next_cycle < 7'(GuardAfterReset);
        ref_line <= next_cycle >= 7'(ResetStart) && next_cycle < 7'(GuardAfterComp);
        cmp      <= next_cycle >= 7'(CompStart) && next_cycle < 7'(GuardAfterComp);
        wr       <= next_cycle >= 7'(WriteStart) && next_cycle < 7'(GuardAfterWrite);
        em       <= next_cycle >= 7'(EmitStart);
      end else begin
        sel      <= 1'b0;
        pre      <= 1'b0;
        ref_line <= 1'b0;
        cmp      <= 1'b0;
        wr       <= 1'b0;
      end
    end
  end

  // LINE CODE AND SOURCE
  // Loaded only on the edge that starts a line and held to the next start. Codes above 16
  // select code 16.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      line_code <= '0;
      line_src  <= 1'b0;
    end else if (start) begin
      line_code <= (code > LastCode) ? LastCode : code;
      line_src  <= src;
    end
  end

endmodule
