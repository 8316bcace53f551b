`timescale 1ns / 1ps
// offset_cal on four samplers whose output at each trim code comes from a table: bit k of
// +tableN is sampler N's output at code k. Prints each sampler's final code and range flag.
module offset_cal_tb;

  localparam int SAMPLERS = 4;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic [SAMPLERS-1:0] sampler;
  logic [SAMPLERS*6-1:0] trim;
  logic mute, busy, done;
  logic [SAMPLERS-1:0] out_of_range;
  logic [63:0] table_bits [SAMPLERS];
  logic [63:0] word;

  offset_cal #(.SAMPLERS(SAMPLERS)) dut (.*);

  always #1 clk = ~clk;

  always_comb
    for (int s = 0; s < SAMPLERS; s++) sampler[s] = table_bits[s][trim[s*6 +: 6]];

  initial begin
    for (int s = 0; s < SAMPLERS; s++) begin
      if (!$value$plusargs($sformatf("table%0d=%%h", s), word)) word = '0;
      table_bits[s] = word;
    end
    repeat (3) @(posedge clk);
    rst_n <= 1'b1;
    @(posedge clk);
    start <= 1'b1;
    @(posedge clk);
    start <= 1'b0;
    repeat (200) begin
      @(posedge clk);
      if (done) break;
    end
    $display("done %0d", done);
    for (int s = 0; s < SAMPLERS; s++)
      $display("sampler %0d code %0d out_of_range %0d", s, trim[s*6 +: 6], out_of_range[s]);
    $finish;
  end

endmodule
