`timescale 1ns / 1ps
// Reset test: the controller and a die with every input known; any X or Z on an output while reset
// is held or in the cycles after it counts as a failure, and so does a coil site whose Rxen is not
// high exactly while it transmits or samples.
module reset_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  int failures = 0;
  int cycles = 0;

  typedef struct packed {
    logic sideband_pull;
    logic host_ready;
    logic host_answer_valid;
    logic host_answer_silent;
    logic [15:0] host_answer_data;
    logic [7:0][5:0] trim_even;
    logic [7:0][5:0] trim_odd;
    logic mute;
    logic [7:0][5:0] line_code;
    logic [1:0] tau_tap;
    logic [3:0] strobe_trim;
    logic [7:0][15:0] tx_word;
    logic tx_local;
    logic [7:0][15:0] core_out;
    logic core_valid;
    logic [2:0] txen;
    logic [2:0] rxen;
    logic [2:0] sample;
    logic [1:0] state;
    logic [15:0] flags;
    logic training;
  } outputs_t;

  outputs_t controller_out, die_out;

  // the test's own check: an unknown input must show as unknown outputs
`ifdef UNKNOWN_INPUT
  wire [3:0] die_id = 4'bxxxx;
`else
  wire [3:0] die_id = 4'd3;
`endif
  wire line = !(controller_out.sideband_pull || die_out.sideband_pull);

  always #1 clk = !clk;

  relay_die controller (
    .clk, .rst_n, .chip_id(4'd0), .coil_id(2'd0), .master(1'b1), .temperature(4'd5),
    .sideband_line(line), .sideband_pull(controller_out.sideband_pull),
    .host_valid(1'b0), .host_op(4'd0), .host_die(4'd0), .host_address(8'd0), .host_data(16'd0),
    .host_ready(controller_out.host_ready), .host_answer_valid(controller_out.host_answer_valid),
    .host_answer_silent(controller_out.host_answer_silent),
    .host_answer_data(controller_out.host_answer_data),
    .sampler_even(8'h0F), .sampler_odd(8'hF0), .trim_even(controller_out.trim_even),
    .trim_odd(controller_out.trim_odd), .mute(controller_out.mute), .line_sample(1'b0),
    .line_sample_fall(1'b1), .line_code(controller_out.line_code),
    .tau_tap(controller_out.tau_tap), .strobe_trim(controller_out.strobe_trim),
    .rx_word('0), .tx_word(controller_out.tx_word), .tx_local(controller_out.tx_local),
    .core_in('0), .core_out(controller_out.core_out), .core_valid(controller_out.core_valid),
    .txen(controller_out.txen), .rxen(controller_out.rxen), .sample(controller_out.sample),
    .state(controller_out.state),
    .flags(controller_out.flags), .training(controller_out.training)
  );

  relay_die die (
    .clk, .rst_n, .chip_id(die_id), .coil_id(2'd0), .master(1'b0), .temperature(4'd5),
    .sideband_line(line), .sideband_pull(die_out.sideband_pull),
    .host_valid(1'b0), .host_op(4'd0), .host_die(4'd0), .host_address(8'd0), .host_data(16'd0),
    .host_ready(die_out.host_ready), .host_answer_valid(die_out.host_answer_valid),
    .host_answer_silent(die_out.host_answer_silent), .host_answer_data(die_out.host_answer_data),
    .sampler_even(8'h3C), .sampler_odd(8'hC3), .trim_even(die_out.trim_even),
    .trim_odd(die_out.trim_odd), .mute(die_out.mute), .line_sample(1'b1),
    .line_sample_fall(1'b0), .line_code(die_out.line_code), .tau_tap(die_out.tau_tap),
    .strobe_trim(die_out.strobe_trim),
    .rx_word('0), .tx_word(die_out.tx_word), .tx_local(die_out.tx_local),
    .core_in('0), .core_out(die_out.core_out), .core_valid(die_out.core_valid),
    .txen(die_out.txen), .rxen(die_out.rxen), .sample(die_out.sample), .state(die_out.state),
    .flags(die_out.flags), .training(die_out.training)
  );

  // a site transmits (Rxen high, samplers off), samples (both high) or does neither (both low)
  function automatic logic sites_broken(logic [2:0] txen, logic [2:0] rxen, logic [2:0] sample);
    return rxen !== (txen | sample) || (txen & sample) !== 3'b000;
  endfunction

  // every output, on every falling edge
  always @(negedge clk) begin
    cycles <= cycles + 1;
    if ($isunknown(controller_out)) begin
      failures <= failures + 1;
      if (failures < 5) $display("unknown controller output at %0t: %b", $time, controller_out);
    end
    if ($isunknown(die_out)) begin
      failures <= failures + 1;
      if (failures < 5) $display("unknown die output at %0t: %b", $time, die_out);
    end
    if (sites_broken(controller_out.txen, controller_out.rxen, controller_out.sample)
        || sites_broken(die_out.txen, die_out.rxen, die_out.sample)) begin
      failures <= failures + 1;
      if (failures < 5)
        $display("site enables at %0t: controller txen %b rxen %b sample %b, die %b %b %b", $time,
                 controller_out.txen, controller_out.rxen, controller_out.sample, die_out.txen,
                 die_out.rxen, die_out.sample);
    end
  end

  initial begin
    repeat (4) @(posedge clk);
    rst_n = 1'b1;
    repeat (2000) @(posedge clk);
    @(negedge clk);
    #0.5;
    $display("reset_cycles = %0d", cycles);
    $display("reset_failures = %0d", failures);
    $finish;
  end

endmodule
