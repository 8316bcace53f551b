`timescale 1ns / 1ps
// PRBS7 generator and checker: the generator's first words, then the checker on the generator's
// stream in both bit orders, with one bit flipped in word 12 (bit 4) and word 20 (bit 9).
module prbs_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [15:0] word, forward_word, reverse_word;
  logic [4:0] forward_even, forward_odd, reverse_even, reverse_odd;
  logic forward_active, reverse_active, forward_locked, reverse_locked;
  logic forward_msb, reverse_msb;
  logic [15:0] forward_count, reverse_count;
  int index = 0;

  always #1 clk = !clk;

  prbs7_gen generator (.clk, .rst_n, .enable(1'b1), .word);

  function automatic logic [15:0] reversed(input logic [15:0] value);
    for (int i = 0; i < 16; i++) reversed[i] = value[15 - i];
  endfunction

  assign forward_word = word ^ (index == 12 ? 16'h0010 : 16'h0000) ^ (index == 20 ? 16'h0200 : 16'h0000);
  assign reverse_word = reversed(forward_word);

  prbs7_chk forward (
    .clk, .rst_n, .enable(1'b1), .clear(1'b0), .relock(1'b0), .word(forward_word),
    .errors_even(forward_even), .errors_odd(forward_odd), .active(forward_active), .checked(),
    .locked(forward_locked), .msb_first(forward_msb), .error_count(forward_count)
  );

  prbs7_chk reverse (
    .clk, .rst_n, .enable(1'b1), .clear(1'b0), .relock(1'b0), .word(reverse_word),
    .errors_even(reverse_even), .errors_odd(reverse_odd), .active(reverse_active), .checked(),
    .locked(reverse_locked), .msb_first(reverse_msb), .error_count(reverse_count)
  );

  always @(negedge clk)
    if (rst_n) begin
      $display("word %0d %h", index, word);
      $display("check %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", index, forward_even, forward_odd,
               forward_locked, forward_msb, forward_count, reverse_even, reverse_odd, reverse_locked,
               reverse_msb, reverse_count);
      index <= index + 1;
    end

  initial begin
    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    repeat (40) @(posedge clk);
    $finish;
  end

endmodule
