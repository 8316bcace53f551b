// 2:16 deserialiser of one DQ bit on the bit's delayed 4 GHz clock. Each rising edge takes the
// pair that the even and odd SR latches hold, even bit first, and eight pairs make a word. Words go
// to the 500 MHz logic clock through four registers written in turn; the write pointer crosses in
// Gray code through two flip-flops, and a register is read once its pointer has arrived, which is at
// most three logic cycles after it was written and five before it is written again. The two clocks
// come from one strobe, so their phase is fixed but unknown.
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
  logic [13:0] shift;
  logic [1:0] write_gray;
  logic [3:0][15:0] held;
  logic [1:0] sync_first, sync_second, read_gray;

  function automatic logic [1:0] gray_to_index(input logic [1:0] gray);
    gray_to_index = {gray[1], gray[1] ^ gray[0]};
  endfunction

  // bit clock side
  always_ff @(posedge bit_clock or negedge bit_rst_n)
    if (!bit_rst_n) begin
      pair <= '0;
      shift <= '0;
      write_gray <= '0;
      held <= '0;
    end else begin
      pair <= pair + 3'd1;
      shift <= {d_odd, d_even, shift[13:2]};
      if (pair == 3'd7) begin
        held[gray_to_index(write_gray)] <= {d_odd, d_even, shift};
        write_gray <= {write_gray[0], !write_gray[1]};
      end
    end

  // logic clock side
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sync_first <= '0;
      sync_second <= '0;
      read_gray <= '0;
      word <= '0;
      word_valid <= 1'b0;
    end else begin
      sync_first <= write_gray;
      sync_second <= sync_first;
      word_valid <= sync_second != read_gray;
      if (sync_second != read_gray) begin
        word <= held[gray_to_index(read_gray)];
        read_gray <= {read_gray[0], !read_gray[1]};
      end
    end

endmodule
