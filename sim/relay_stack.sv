`timescale 1ns / 1ps
// Bench top: the controller and eight dies on one sideband line, with the words between them. The
// plant in Python sets each sampler's muted output, each line's flip-flop reading, the errors of
// each hop and each bit's word boundary at its deserialiser; the hop words themselves pass here.
// A hop that the plant does not model is cut with link_enable.
// Ports are flat vectors, die-major then bit, for Icarus and for the bench's integer packing.
module relay_stack (
  input  logic           clk,
  input  logic           rst_n,
  input  logic [8:0]     strobe_on,
  input  logic [8:0]     link_enable,
  input  logic [35:0]    temperature,
  input  logic [71:0]    sampler_even,
  input  logic [71:0]    sampler_odd,
  input  logic [8:0]     line_sample,
  input  logic [8:0]     line_sample_fall,
  input  logic [503:0]   hop_errors_even,
  input  logic [503:0]   hop_errors_odd,
  input  logic [359:0]   word_shift,
  input  logic [1151:0]  core_in,
  input  logic           host_valid,
  input  logic [3:0]     host_op,
  input  logic [3:0]     host_die,
  input  logic [7:0]     host_address,
  input  logic [15:0]    host_data,
  output wire           host_ready,
  output wire           host_answer_valid,
  output wire           host_answer_silent,
  output wire [15:0]    host_answer_data,
  output wire [431:0]   trim_even,
  output wire [431:0]   trim_odd,
  output wire [8:0]     mute,
  output wire [431:0]   line_code,
  output wire [17:0]    tau_tap,
  output wire [35:0]    strobe_trim,
  output wire [1151:0]  core_out,
  output wire [8:0]     core_valid,
  output wire [143:0]   flags,
  output wire [8:0]     training,
  output wire [17:0]    state,
  output wire [8:0]     link_up,
  output wire [8:0]     link_down,
  output wire [8:0]     sweeping,
  output wire [26:0]    site_txen,
  output wire [26:0]    site_rxen,
  output wire [26:0]    site_sample,
  output wire           sideband_line
);

  wire [8:0] pulls;
  logic [2:0] block;

  assign sideband_line = !(|pulls);

  // Each die's words live in its own block: Icarus wakes every reader of a wide net on any change
  // of it, and nine dies reading one 1152-bit net made the bench eight times slower.
  for (genvar g = 0; g < 9; g++) begin : dies
    wire die_clock;
    wire answer_valid, answer_silent, ready;
    wire [15:0] answer_data;
    // wires, not constant expressions of g, at the ports: Icarus drives X into those
    wire [3:0] id = g;
    wire [1:0] coil = g % 3;
    wire tx_local;
    wire [2:0] txen, rxen, sample;
    wire [127:0] tx_word, rx_word, from_below, from_above, up_stream, down_stream, received, mask;
    logic [127:0] last_received, older_received;

    // the strobe stops at a die's input
    assign die_clock = clk && strobe_on[g];
    assign sweeping[g] = die.deskew_busy;
    assign site_txen[3 * g +: 3] = txen;
    assign site_rxen[3 * g +: 3] = rxen;
    assign site_sample[3 * g +: 3] = sample;

    relay_die die (
      .clk(die_clock), .rst_n, .chip_id(id), .coil_id(coil), .master(id == 4'd0),
      .temperature(temperature[4 * g +: 4]), .sideband_line, .sideband_pull(pulls[g]),
      .host_valid(host_valid && id == 4'd0), .host_op, .host_die, .host_address, .host_data,
      .host_ready(ready), .host_answer_valid(answer_valid), .host_answer_silent(answer_silent),
      .host_answer_data(answer_data),
      .sampler_even(sampler_even[8 * g +: 8]), .sampler_odd(sampler_odd[8 * g +: 8]),
      .trim_even(trim_even[48 * g +: 48]), .trim_odd(trim_odd[48 * g +: 48]), .mute(mute[g]),
      .line_sample(line_sample[g]), .line_sample_fall(line_sample_fall[g]),
      .line_code(line_code[48 * g +: 48]), .tau_tap(tau_tap[2 * g +: 2]),
      .strobe_trim(strobe_trim[4 * g +: 4]), .rx_word, .tx_word, .tx_local,
      .core_in(core_in[128 * g +: 128]), .core_out(core_out[128 * g +: 128]),
      .core_valid(core_valid[g]), .txen, .rxen, .sample,
      .state(state[2 * g +: 2]), .flags(flags[16 * g +: 16]), .training(training[g])
    );

    // error masks: in each block of eight words, even bit k of the block is flipped when
    // 37 k mod 64 is below the hop's even error count, and the same for odd bits
    for (genvar b = 0; b < 8; b++) begin : bits
      logic [127:0] pattern;
      wire [47:0] recent;
      wire [6:0] even_errors = hop_errors_even[56 * g + 7 * b +: 7];
      wire [6:0] odd_errors = hop_errors_odd[56 * g + 7 * b +: 7];

      always_comb
        for (int p = 0; p < 128; p++)
          pattern[p] = 7'((37 * (p >> 1)) % 64) < (p % 2 == 0 ? even_errors : odd_errors);

      assign mask[16 * b +: 16] = pattern[16 * block +: 16];

      // each bit's word boundary at its deserialiser
      assign recent = {received[16 * b +: 16], last_received[16 * b +: 16],
                       older_received[16 * b +: 16]};
      assign rx_word[16 * b +: 16] = 16'(recent >> (32 - word_shift[40 * g + 5 * b +: 5]));
    end

    // links: die g-1's up site faces die g's Rx for writes, die g+1's down site for reads. A link
    // follows the receiver's sample enable, not its Rxen, which a transmitting site holds high too.
    if (g > 0) begin : below
      assign link_up[g] = link_enable[g] && strobe_on[g] && strobe_on[g - 1]
                          && sample[(g + 2) % 3] && dies[g - 1].txen[(g - 1) % 3];
      assign from_below = link_up[g] ? dies[g - 1].up_stream ^ mask : 128'd0;
    end else begin : bottom
      assign link_up[g] = 1'b0;
      assign from_below = '0;
    end
    if (g < 8) begin : above
      assign link_down[g] = link_enable[g] && strobe_on[g] && strobe_on[g + 1]
                            && sample[g % 3] && dies[g + 1].txen[g % 3];
      assign from_above = link_down[g] ? dies[g + 1].down_stream ^ mask : 128'd0;
    end else begin : top
      assign link_down[g] = 1'b0;
      assign from_above = '0;
    end
    assign up_stream = tx_local ? tx_word : from_below;
    assign down_stream = tx_local ? tx_word : from_above;
    assign received = from_below | from_above;

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        last_received <= '0;
        older_received <= '0;
      end else begin
        last_received <= received;
        older_received <= last_received;
      end
  end

  assign host_ready = dies[0].ready;
  assign host_answer_valid = dies[0].answer_valid;
  assign host_answer_silent = dies[0].answer_silent;
  assign host_answer_data = dies[0].answer_data;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) block <= '0;
    else block <= block + 3'd1;

endmodule
