`timescale 1ns / 1ps
// Deskew with eight checkers on PRBS7, each bit with its own map of codes: clean, one flipped bit
// in every eight words, noise that never locks, or silence. Bit 0's stream slips by one bit from code
// SLIP on. The full sweep runs first, then a fine pass around each bit's found code on the live map.
module deskew_tb;

  localparam int CLEAN = 0, SPARSE = 1, NOISE = 2, SILENT = 3;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0, fine_start = 1'b0, live = 1'b0;
  logic [15:0] word, last_word;
  logic [7:0][15:0] rx_word;
  logic [7:0][4:0] errors_even, errors_odd;
  logic [7:0] active, checked;
  logic relock, busy, done;
  logic [7:0][5:0] sweep_codes, code, base_codes;
  logic [7:0] no_input, no_pass;
  logic [2:0] block = '0;
  logic [31:0] noise = 32'h1234_5678;
  int slip = 18;

  always #1 clk = !clk;

  prbs7_gen generator (.clk, .rst_n, .enable(1'b1), .word);

  function automatic int kind(int b, int c, logic fine);
    if (fine)
      case (b)
        0: return (c >= 19 && c <= 30) ? CLEAN : SPARSE;
        1: return c <= 13 ? CLEAN : SPARSE;
        default: return SPARSE;
      endcase
    case (b)
      0: return (c >= 10 && c <= 25) ? CLEAN : SPARSE;
      1: return (c <= 13 || (c >= 40 && c <= 51)) ? CLEAN : SPARSE;
      2: return (c >= 20 && c <= 30 && c != 24) ? CLEAN : SPARSE;
      3: return (c >= 30 && c <= 40) ? (c == 35 ? NOISE : CLEAN) : SPARSE;
      4: return SILENT;
      5: return SPARSE;
      6: return (c >= 50 || (c >= 5 && c <= 17)) ? CLEAN : SPARSE;
      default: return CLEAN;
    endcase
  endfunction

  always @(posedge clk) begin
    last_word <= word;
    block <= block + 3'd1;
    noise <= noise ^ (noise << 13) ^ (noise >> 17) ^ (noise << 5);
  end

  always_comb
    for (int b = 0; b < 8; b++) begin
      rx_word[b] = (b == 0 && int'(sweep_codes[b]) >= slip) ? {word[14:0], last_word[15]} : word;
      case (kind(b, int'(sweep_codes[b]), live))
        SPARSE: rx_word[b] = rx_word[b] ^ (block == 3'd5 ? 16'h0100 : 16'h0000);
        NOISE: rx_word[b] = noise[15:0];
        SILENT: rx_word[b] = '0;
        default: ;
      endcase
    end

  for (genvar b = 0; b < 8; b++) begin : checkers
    prbs7_chk bit_checker (
      .clk, .rst_n, .enable(1'b1), .clear(1'b0), .relock, .word(rx_word[b]),
      .errors_even(errors_even[b]), .errors_odd(errors_odd[b]), .active(active[b]),
      .checked(checked[b]), .locked(), .msb_first(), .error_count()
    );
  end

  deskew deskew (
    .clk, .rst_n, .start, .fine_start, .base_codes, .errors_even, .errors_odd, .checked, .active,
    .relock, .sweep_codes, .code, .busy, .done, .no_input, .no_pass
  );

  task automatic run(output int cycles);
    cycles = 0;
    @(negedge clk);
    start = 1'b0;
    fine_start = 1'b0;
    while (!done && cycles < 2000) begin
      @(negedge clk);
      cycles++;
    end
    repeat (2) @(negedge clk);
  endtask

  initial begin
    int cycles;
    void'($value$plusargs("slip=%d", slip));
    base_codes = '0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    start = 1'b1;
    run(cycles);
    $display("sweep %0d %0d", done, cycles);
    for (int b = 0; b < 8; b++)
      $display("bit %0d %0d %0d %0d", b, code[b], no_input[b], no_pass[b]);
    base_codes = code;
    live = 1'b1;
    fine_start = 1'b1;
    run(cycles);
    $display("fine %0d %0d", done, cycles);
    for (int b = 0; b < 8; b++)
      $display("fine_bit %0d %0d %0d %0d", b, code[b], no_input[b], no_pass[b]);
    $finish;
  end

endmodule
