// PRBS7 (x^7 + x^6 + 1), 16 bits a cycle, bit 0 first on the line
module prbs7_gen (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  output logic [15:0] word
);

  logic [6:0] history;  // bit 0 is the latest bit sent
  wire [22:0] stream;

  // stream[6:0] holds the history oldest first, the new bits follow
  for (genvar i = 0; i < 7; i++) begin : seed
    assign stream[i] = history[6 - i];
  end
  for (genvar i = 7; i < 23; i++) begin : next
    assign stream[i] = stream[i - 6] ^ stream[i - 7];
  end
  assign word = stream[22:7];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) history <= 7'h7F;
    else if (enable)
      for (int i = 0; i < 7; i++) history[i] <= stream[22 - i];

endmodule
