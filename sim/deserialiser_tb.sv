`timescale 1ps / 1ps
// Deserialiser: PRBS7 at 8 Gb/s on the even and odd inputs, the logic clock at 500 MHz with an
// offset against the bit clock; prints every word taken, for the test to find in the stream.
module deserialiser_tb;

  logic bit_clock = 1'b0;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic d_even = 1'b0, d_odd = 1'b0;
  logic [15:0] word;
  logic word_valid;
  logic [6:0] history = 7'h7F;
  int sent = 0;

  always #125 bit_clock = !bit_clock;
  initial begin
    #`OFFSET;
    forever #1000 clk = !clk;
  end

  // two bits a bit-clock period, changed away from the sampling edge
  logic first, second;
  assign first = history[5] ^ history[6];
  assign second = history[4] ^ history[5];

  always @(negedge bit_clock) begin
    d_even <= first;
    d_odd <= second;
    history <= {history[4:0], first, second};
    if (rst_n) $display("sent %0d %0d", first, second);
  end

  deserialiser dut (
    .bit_clock, .bit_rst_n(rst_n), .d_even, .d_odd, .clk, .rst_n, .word, .word_valid
  );

  always @(posedge clk) if (word_valid) $display("word %h", word);

  initial begin
    #5000 rst_n = 1'b1;
    #100000 $finish;
  end

endmodule
