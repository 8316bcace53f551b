`timescale 1ns / 1ps
// Line calibration on a line whose reading is high from code FIRST up to code SECOND (exclusive).
module line_cal_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic line_sample;
  logic [5:0] code;
  logic busy, done, few_edges, trim_fault;
  logic [6:0] codes_per_ui;
  logic [1:0] tau_tap;
  logic [3:0] strobe_trim;
  int first = 64, second = 64, invert = 0, default_codes = 44;

  always #1 clk = !clk;

  assign line_sample = ((7'(code) >= 7'(first)) && (7'(code) < 7'(second))) ^ invert[0];

  line_cal line_cal (
    .clk, .rst_n, .start, .trim_start(1'b0), .line_sample, .line_sample_fall(1'b0),
    .default_codes(7'(default_codes)), .tap1_bound(7'd35), .tap2_bound(7'd37), .tap3_bound(7'd44),
    .code, .busy, .done, .codes_per_ui, .tau_tap, .few_edges, .strobe_trim, .trim_fault
  );

  initial begin
    void'($value$plusargs("first=%d", first));
    void'($value$plusargs("second=%d", second));
    void'($value$plusargs("invert=%d", invert));
    void'($value$plusargs("default=%d", default_codes));
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    $display("before %0d %0d", codes_per_ui, tau_tap);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (1000) begin
      @(negedge clk);
      if (done) break;
    end
    $display("done %0d", done);
    $display("result %0d %0d %0d", codes_per_ui, tau_tap, few_edges);
    $finish;
  end

endmodule
