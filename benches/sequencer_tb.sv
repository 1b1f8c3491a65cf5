// Compares every sequencer output on every cycle with a step-table model of the line.
`timescale 1ns / 1ps

module sequencer_tb;

  localparam int LineCycles = 77;
  localparam int FirstWriteCycle = 50;
  localparam int ReportedMismatches = 20;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic line_start = 1'b0;
  logic [4:0] code = 5'd0;
  logic src = 1'b0;
  logic sel, pre, ref_line, cmp, wr, em, busy;
  logic [4:0] line_code;
  logic line_src;

  pixel_sequencer dut (.*);

  always #50 clk = !clk;

  // LINE MODEL
  // Row lines high in each cycle of a line, in the order sel pre ref cmp wr em.
  logic [5:0] pattern [LineCycles];
  int filled = 0;

  task automatic step(input int cycles, input logic [5:0] lines);
    repeat (cycles) begin
      pattern[filled] = lines;
      filled++;
    end
  endtask

  initial begin
    step(2,  6'b000000);  // EM low, guard
    step(5,  6'b111000);  // reset
    step(1,  6'b101000);  // guard
    step(40, 6'b101100);  // compensate
    step(2,  6'b100000);  // guard
    step(20, 6'b100010);  // write
    step(1,  6'b100000);  // guard
    step(2,  6'b000000);  // SEL low, guard
    step(4,  6'b000001);  // spare, emission
    if (filled != LineCycles) $fatal(1, "line model holds %0d cycles", filled);
  end

  // A line takes LineCycles clock edges from the edge that samples its start, and the
  // next line may start on the edge that ends it. A start sampled earlier is ignored.
  // CODE and SRC are taken on the edge that starts a line, with codes above 16 as 16.
  int position = -1;        // cycle of the running line, -1 between lines
  logic emitting = 1'b0;    // EM between lines: high after a whole line, low after reset
  logic [4:0] model_code = 5'd0;
  logic model_src = 1'b0;
  int lines_started = 0;
  int starts_ignored = 0;
  int lines_written = 0;
  int resets_in_line = 0;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      if (position >= 0) resets_in_line++;
      position = -1;
      emitting = 1'b0;
      model_code = 5'd0;
      model_src = 1'b0;
    end else if (line_start && (position < 0 || position == LineCycles - 1)) begin
      position = 0;
      lines_started++;
      model_code = (code > 5'd16) ? 5'd16 : code;
      model_src = src;
    end else if (position >= 0) begin
      if (line_start) starts_ignored++;
      position++;
      if (position == FirstWriteCycle) lines_written++;
      if (position == LineCycles) begin
        position = -1;
        emitting = 1'b1;
      end
    end
  end

  function automatic logic [12:0] expected();
    if (position < 0) return {5'b00000, emitting, 1'b0, model_src, model_code};
    return {pattern[position], 1'b1, model_src, model_code};
  endfunction

  // COMPARISON
  int checked = 0;
  int failures = 0;
  bit checking = 1'b0;

  task automatic compare(input string moment);
    logic [12:0] actual;
    logic [12:0] wanted;
    string names [13] = '{"line_code[0]", "line_code[1]", "line_code[2]", "line_code[3]",
                          "line_code[4]", "line_src", "busy", "em", "wr", "cmp", "ref", "pre", "sel"};
    actual = {sel, pre, ref_line, cmp, wr, em, busy, line_src, line_code};
    wanted = expected();
    checked++;
    for (int bit_index = 0; bit_index < 13; bit_index++) begin
      if (actual[bit_index] !== wanted[bit_index]) begin
        failures++;
        if (failures <= ReportedMismatches)
          $display("mismatch at %0d ns (%s, line cycle %0d): %s is %b, model %b", $time, moment,
                   position, names[bit_index], actual[bit_index], wanted[bit_index]);
      end
    end
  endtask

  // Fixed answers for the latch cases, apart from the model
  int latch_checks = 0;

  task automatic expect_latched(input logic [4:0] wanted_code, input logic wanted_src, input string moment);
    latch_checks++;
    if (line_code !== wanted_code || line_src !== wanted_src) begin
      failures++;
      if (failures <= ReportedMismatches)
        $display("latch at %0d ns (%s): line_code %b line_src %b, expected %b %b", $time, moment,
                 line_code, line_src, wanted_code, wanted_src);
    end
  endtask

  // Mid-cycle, away from every output edge
  always @(negedge clk) if (checking) compare("mid-cycle");

  // Reset must clear the outputs at once, without a clock edge
  always @(negedge rst_n) if (checking) begin
    #1;
    compare("1 ns after reset");
  end

  // STIMULUS
  // line_start, CODE and SRC change just after a falling clock edge, so each pulse is sampled
  // by one rising edge. CODE and SRC take new values with each pulse and again as it ends.
  int seed = 17;
  int code_seed = 29;
  int busy_intervals [10] = '{1, 2, 7, 30, 49, 50, 69, 72, 75, 76};
  int reset_cycles [11] = '{0, 1, 4, 7, 20, 48, 60, 70, 72, 74, 76};

  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic new_code();
    code = 5'($unsigned($random(code_seed)) % 32);
    src = 1'($unsigned($random(code_seed)) % 2);
  endtask

  // A start pulse of the given width, then the rest of the interval to the next pulse
  task automatic start_line(input int interval, input int width = 1);
    new_code();
    line_start = 1'b1;
    cycles(width);
    line_start = 1'b0;
    new_code();
    cycles(interval - width);
  endtask

  // A one-cycle start pulse with the given code and source, which change to others after it
  task automatic start_with(input logic [4:0] value, input logic source);
    code = value;
    src = source;
    line_start = 1'b1;
    cycles(1);
    line_start = 1'b0;
    code = ~value;
    src = !source;
  endtask

  // rst_n falls 20 ns after the present falling clock edge, and rises 30 ns after a rising one
  task automatic reset_pulse(input int low_cycles);
    #20 rst_n = 1'b0;
    repeat (low_cycles) @(posedge clk);
    #30 rst_n = 1'b1;
    @(negedge clk);
  endtask

  function automatic int draw(input int low, input int high);
    return low + ($unsigned($random(seed)) % (high - low + 1));
  endfunction

  initial begin
    // Power-on with rst_n low
    @(posedge clk);
    checking = 1'b1;
    repeat (3) @(posedge clk);
    #30 rst_n = 1'b1;
    @(negedge clk);
    cycles(5);

    // Lines at random intervals, some shorter than a line
    repeat (40) start_line(draw(60, 120));
    cycles(90);

    // Starts while busy, from the cycle after a start to the last cycle that ignores one,
    // some of them three cycles wide
    for (int index = 0; index < 10; index++) begin
      start_line(busy_intervals[index]);
      start_line(90 - busy_intervals[index], (index % 2 && busy_intervals[index] <= 70) ? 3 : 1);
    end
    cycles(90);

    // Back-to-back lines, from pulses and from line_start held high
    repeat (6) start_line(LineCycles);
    cycles(20);
    start_line(3 * LineCycles + 10, 3 * LineCycles);
    cycles(90);

    // CODE and SRC taken at the start, and changed during the line and between lines
    start_with(5'd5, 1'b1);
    expect_latched(5'd5, 1'b1, "line cycle 0");
    cycles(20);
    code = 5'd9;
    cycles(20);
    expect_latched(5'd5, 1'b1, "line cycle 40, CODE and SRC changed");
    cycles(LineCycles);
    expect_latched(5'd5, 1'b1, "idle after the line");
    start_with(5'd12, 1'b0);
    expect_latched(5'd12, 1'b0, "next line");
    cycles(LineCycles + 5);

    // Every code in back-to-back lines, SRC alternating. Codes 17 to 31 are taken as 16.
    for (int value = 0; value < 32; value++) begin
      start_with(5'(value), 1'(value % 2));
      expect_latched(value > 16 ? 5'd16 : 5'(value), 1'(value % 2), "first cycle of the code sweep");
      cycles(LineCycles - 1);
      expect_latched(value > 16 ? 5'd16 : 5'(value), 1'(value % 2), "last cycle of the code sweep");
    end
    cycles(90);

    // Reset during a line clears both, and they stay clear with CODE and SRC set until a start
    start_with(5'd16, 1'b1);
    cycles(30);
    code = 5'd16;
    src = 1'b1;
    expect_latched(5'd16, 1'b1, "before reset");
    #20 rst_n = 1'b0;
    #1 expect_latched(5'd0, 1'b0, "1 ns after reset");
    repeat (2) @(posedge clk);
    #30 rst_n = 1'b1;
    @(negedge clk);
    cycles(LineCycles);
    expect_latched(5'd0, 1'b0, "idle after reset");
    start_with(5'd3, 1'b1);
    expect_latched(5'd3, 1'b1, "first line after reset");
    cycles(LineCycles + 5);

    // Reset in each step of a line, while idle, and with line_start high through it
    for (int index = 0; index < 11; index++) begin
      start_line(reset_cycles[index] + 1);
      reset_pulse(1 + index % 3);
      cycles(3);
      start_line(LineCycles + 5);
    end
    reset_pulse(2);
    cycles(5);

    // line_start high through reset starts a line at the first edge after it
    line_start = 1'b1;
    reset_pulse(3);
    cycles(1);
    line_start = 1'b0;
    cycles(LineCycles + 5);

    checking = 1'b0;
    $display("lines_started = %0d", lines_started);
    $display("starts_ignored = %0d", starts_ignored);
    $display("lines_written = %0d", lines_written);
    $display("resets_in_line = %0d", resets_in_line);
    $display("latch_checks = %0d", latch_checks);
    $display("checked = %0d", checked);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
