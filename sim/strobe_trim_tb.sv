`timescale 1ns / 1ps
// Strobe trim on a line and clock with known times, all in fs. The line delay is START plus STEP a
// code; the clock's high time is half the period plus ERROR_CAL during the first sweep and
// ERROR_TURN from the die's turn on, plus TRIM_STEP for each trim code above mid-code, taking effect
// LAG cycles after the trim changes.
module strobe_trim_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0, trim_start = 1'b0;
  logic line_sample, line_sample_fall;
  logic [5:0] code;
  logic busy, done, few_edges, trim_fault;
  logic [6:0] codes_per_ui;
  logic [1:0] tau_tap;
  logic [3:0] strobe_trim;
  logic [3:0] applied [0:31];
  longint period = 250000, line_start = 267000, line_step = 3500, trim_step = 1000;
  longint error_cal = 9600, error_turn = 2500, error, high, low, delay, phase;
  int lag = 4, trim_steps = 0;
  logic [3:0] last_trim;

  always #1 clk = !clk;

  // the strobe follows the trim a few cycles late
  always @(posedge clk) begin
    applied[0] <= strobe_trim;
    for (int i = 1; i < 32; i++) applied[i] <= applied[i - 1];
  end

  always_comb begin
    high = period / 2 + error
           + (longint'(lag == 0 ? strobe_trim : applied[lag - 1]) - 8) * trim_step;
    low = period - high;
    delay = line_start + longint'(code) * line_step;
    phase = delay % period;
    line_sample = phase > low;
    line_sample_fall = phase < high;
  end

  line_cal line_cal (
    .clk, .rst_n, .start, .trim_start, .line_sample, .line_sample_fall,
    .default_codes(7'd44), .tap1_bound(7'd35), .tap2_bound(7'd37), .tap3_bound(7'd44),
    .code, .busy, .done, .codes_per_ui, .tau_tap, .few_edges, .strobe_trim, .trim_fault
  );

  // trim codes the sweep steps through
  always @(posedge clk) begin
    last_trim <= strobe_trim;
    if (rst_n && strobe_trim != last_trim) trim_steps <= trim_steps + 1;
  end

  initial begin
    void'($value$plusargs("period=%d", period));
    void'($value$plusargs("start=%d", line_start));
    void'($value$plusargs("step=%d", line_step));
    void'($value$plusargs("trim_step=%d", trim_step));
    void'($value$plusargs("error_cal=%d", error_cal));
    void'($value$plusargs("error_turn=%d", error_turn));
    void'($value$plusargs("lag=%d", lag));
    error = error_cal;
    for (int i = 0; i < 32; i++) applied[i] = 4'd8;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    $display("reset_trim %0d", strobe_trim);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (1000) begin
      @(negedge clk);
      if (done) break;
    end
    $display("measured %0d %0d %0d", done, codes_per_ui, line_cal.estimate);

    // the dies below have trimmed by the die's turn
    error = error_turn;
    repeat (20) @(negedge clk);
    trim_start = 1'b1;
    @(negedge clk);
    trim_start = 1'b0;
    @(negedge clk);
    repeat (1000) begin
      @(negedge clk);
      if (!busy) break;
    end
    repeat (lag + 2) @(negedge clk);
    $display("park %0d %0d", line_cal.park, line_start + longint'(line_cal.park) * line_step);
    $display("trim %0d %0d %0d %0d %0d", busy, strobe_trim, trim_fault, high, low);
    $display("steps %0d", trim_steps);
    $finish;
  end

endmodule
