// PRBS7 checker on 16-bit words. It predicts each bit from the six- and seven-back bits of the
// received stream itself, so it needs no seed and recovers one word after a slip. The stream is
// checked in both bit orders; four clean words in one order lock it, eight errored words unlock it.
// A constant word is no PRBS7 and counts as errors in both halves, so silence never passes. Relock
// drops the lock, as deskew does at every code, and checked marks a word compared while locked.
module prbs7_chk (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        clear,
  input  logic        relock,
  input  logic [15:0] word,
  output logic [4:0]  errors_even,
  output logic [4:0]  errors_odd,
  output logic        active,
  output logic        checked,
  output logic        locked,
  output logic        msb_first,
  output logic [15:0] error_count
);

  logic [15:0] previous, previous_word, count;
  logic seeded, counted;
  logic [2:0] clean_count;
  logic [3:0] bad_count;
  logic [31:0] forward, reverse;
  logic [15:0] syndrome_forward, syndrome_reverse;
  logic [4:0] even_forward, odd_forward, even_reverse, odd_reverse;
  logic [5:0] total_forward, total_reverse, total;
  logic constant, use_reverse;

  // bits counted by halving sums of whole words; Icarus runs loops over bits a hundred times slower
  function automatic logic [4:0] ones(input logic [15:0] value);
    logic [15:0] sum;
    sum = value - ((value >> 1) & 16'h5555);
    sum = (sum & 16'h3333) + ((sum >> 2) & 16'h3333);
    sum = (sum + (sum >> 4)) & 16'h0F0F;
    ones = 5'((sum + (sum >> 8)) & 16'h001F);
  endfunction

  // syndromes in both orders, stream index k is the k-th bit on the line
  assign forward = {word, previous};
  assign reverse = {word[0], word[1], word[2], word[3], word[4], word[5], word[6], word[7],
                    word[8], word[9], word[10], word[11], word[12], word[13], word[14], word[15],
                    previous[0], previous[1], previous[2], previous[3], previous[4], previous[5],
                    previous[6], previous[7], previous[8], previous[9], previous[10],
                    previous[11], previous[12], previous[13], previous[14], previous[15]};
  assign syndrome_forward = forward[31:16] ^ forward[25:10] ^ forward[24:9];
  assign syndrome_reverse = reverse[31:16] ^ reverse[25:10] ^ reverse[24:9];
  assign even_forward = ones(syndrome_forward & 16'h5555);
  assign odd_forward = ones(syndrome_forward & 16'hAAAA);
  assign even_reverse = ones(syndrome_reverse & 16'h5555);
  assign odd_reverse = ones(syndrome_reverse & 16'hAAAA);
  assign total_forward = 6'(even_forward) + 6'(odd_forward);
  assign total_reverse = 6'(even_reverse) + 6'(odd_reverse);
  assign constant = (word == 16'h0000) || (word == 16'hFFFF);
  assign use_reverse = locked ? msb_first : (total_reverse < total_forward);
  assign total = constant ? 6'd16 : use_reverse ? total_reverse : total_forward;

  // The last word and the count carry no reset. Each reads as zero until its flag is set, so the
  // checker starts as if both were reset, and a clear lowers the count's flag instead of writing it.
  assign previous = seeded ? previous_word : '0;
  assign error_count = counted ? count : '0;

  always_ff @(posedge clk) begin
    if (enable) previous_word <= word;

    // saturating count of errored bits
    if (enable && !clear && locked && !relock)
      count <= (error_count > 16'hFFFF - 16'(total)) ? 16'hFFFF : error_count + 16'(total);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      seeded <= 1'b0;
      counted <= 1'b0;
      errors_even <= '0;
      errors_odd <= '0;
      active <= 1'b0;
      checked <= 1'b0;
      locked <= 1'b0;
      msb_first <= 1'b0;
      clean_count <= '0;
      bad_count <= '0;
    end else if (!enable) begin
      errors_even <= '0;
      errors_odd <= '0;
      active <= 1'b0;
      checked <= 1'b0;
      if (clear) counted <= 1'b0;
    end else begin
      seeded <= 1'b1;
      active <= !constant;
      checked <= locked && !relock;

      // errors of this word in the order in use
      if (constant) begin
        errors_even <= 5'd8;
        errors_odd <= 5'd8;
      end else if (use_reverse) begin
        errors_even <= even_reverse;
        errors_odd <= odd_reverse;
      end else begin
        errors_even <= even_forward;
        errors_odd <= odd_forward;
      end

      // lock to an order
      if (relock) begin
        locked <= 1'b0;
        clean_count <= '0;
        bad_count <= '0;
      end else if (!locked) begin
        if (!constant && (total_forward == 0) != (total_reverse == 0)) begin
          if (clean_count != 0 && msb_first != (total_reverse == 0)) clean_count <= 3'd1;
          else clean_count <= clean_count + 3'd1;
          msb_first <= total_reverse == 0;
          if (clean_count == 3'd3) locked <= 1'b1;
        end else clean_count <= '0;
        bad_count <= '0;
      end else if (total != 0) begin
        bad_count <= bad_count + 4'd1;
        if (bad_count == 4'd7) begin
          locked <= 1'b0;
          clean_count <= '0;
        end
      end else bad_count <= '0;

      if (clear) counted <= 1'b0;
      else if (locked) counted <= 1'b1;
    end

endmodule
