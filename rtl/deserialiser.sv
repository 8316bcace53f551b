// 2:16 deserialiser of one DQ bit on the bit's delayed 4 GHz clock. Each rising edge shifts in the
// pair that the even and odd SR latches hold, even bit first, and eight pairs make a word, which is
// copied into one of four registers on the edge after its last pair. Words go to the 500 MHz logic
// clock through those registers; the write pointer crosses in Gray code through two flip-flops, and a
// register is read once its pointer has arrived, which is two to three logic cycles after it was
// written and at least one before it is written again. The two clocks come from one strobe, so their
// phase is fixed but unknown.
module deserialiser (
  input  logic        bit_clock,
  input  logic        bit_rst_n,
  input  logic        d_even,
  input  logic        d_odd,
  input  logic        clk,
  input  logic        rst_n,
  output logic [15:0] word,
  output logic        word_valid
);

  logic [2:0] pair;
  logic [15:0] shift;
  logic [1:0] write_gray;
  logic [3:0] write_enable;
  logic [3:0][15:0] held;
  logic [1:0] sync_first, sync_second, read_gray;

  function automatic logic [1:0] gray_to_index(input logic [1:0] gray);
    gray_to_index = {gray[1], gray[1] ^ gray[0]};
  endfunction

  // bit clock control
  // The latch outputs go to the shift register alone, and the copy into a held word is one edge
  // later from a registered one-hot enable, because at 4 GHz the count decode and its fanout to
  // sixteen load muxes leave no room for the odd latch's late output.
  always_ff @(posedge bit_clock or negedge bit_rst_n)
    if (!bit_rst_n) begin
      pair <= '0;
      write_gray <= '0;
      write_enable <= '0;
    end else begin
      pair <= pair + 3'd1;
      for (int i = 0; i < 4; i++)
        write_enable[i] <= pair == 3'd7 && gray_to_index(write_gray) == i;
      if (write_enable != '0)
        write_gray <= {write_gray[0], !write_gray[1]};
    end

  // bit clock data
  always_ff @(posedge bit_clock) begin
    shift <= {d_odd, d_even, shift[15:2]};
    for (int i = 0; i < 4; i++)
      if (write_enable[i])
        held[i] <= shift;
  end

  // logic clock control
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sync_first <= '0;
      sync_second <= '0;
      read_gray <= '0;
      word_valid <= 1'b0;
    end else begin
      sync_first <= write_gray;
      sync_second <= sync_first;
      word_valid <= sync_second != read_gray;
      if (sync_second != read_gray)
        read_gray <= {read_gray[0], !read_gray[1]};
    end

  // logic clock data
  always_ff @(posedge clk)
    if (sync_second != read_gray)
      word <= held[gray_to_index(read_gray)];

endmodule
