// One die's relay logic; the controller die is the same with chip ID 0 and the master enabled
module relay_die (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [3:0]       chip_id,
  input  logic [1:0]       coil_id,
  input  logic             master,
  input  logic [3:0]       temperature,
  // sideband
  input  logic             sideband_line,
  output logic             sideband_pull,
  // host port of the controller
  input  logic             host_valid,
  input  logic [3:0]       host_op,
  input  logic [3:0]       host_die,
  input  logic [7:0]       host_address,
  input  logic [15:0]      host_data,
  output logic             host_ready,
  output logic             host_answer_valid,
  output logic             host_answer_silent,
  output logic [15:0]      host_answer_data,
  // samplers and lines
  input  logic [7:0]       sampler_even,
  input  logic [7:0]       sampler_odd,
  output logic [7:0][5:0]  trim_even,
  output logic [7:0][5:0]  trim_odd,
  output logic             mute,
  input  logic             line_sample,
  input  logic             line_sample_fall,
  output logic [7:0][5:0]  line_code,
  output logic [1:0]       tau_tap,
  output logic [3:0]       strobe_trim,
  // words on the 500 MHz side
  input  logic [7:0][15:0] rx_word,
  output logic [7:0][15:0] tx_word,
  output logic             tx_local,
  input  logic [7:0][15:0] core_in,
  output logic [7:0][15:0] core_out,
  output logic             core_valid,
  // relay path and status
  output logic [2:0]       txen,
  output logic [2:0]       rxen,
  output logic [2:0]       sample,
  output logic [1:0]       state,
  output logic [15:0]      flags,
  output logic             training
);
  import relay_pkg::*;

  // sideband and commands
  logic command_valid;
  logic [3:0] command_op, command_die;
  logic [7:0] command_address;
  logic [15:0] command_data, read_data;
  logic request_valid, request_ready, answer_valid, answer_silent;
  logic [3:0] request_op, request_die;
  logic [7:0] request_address;
  logic [15:0] request_data, answer_data;
  logic [3:0] sequencer_op, sequencer_die;
  logic [7:0] sequencer_address;
  logic [15:0] sequencer_data;
  logic sequencer_valid;
  logic host_asked;
  logic to_me;
  logic [3:0] host_selected;
  logic host_read, sleep, train;

  sideband sideband (
    .clk, .rst_n, .master, .my_id(chip_id), .line(sideband_line), .pull(sideband_pull),
    .command_valid, .command_op, .command_die, .command_address, .command_data, .read_data,
    .request_valid, .request_op, .request_die, .request_address, .request_data, .request_ready,
    .answer_valid, .answer_silent, .answer_data
  );

  // the host goes first
  assign request_valid = host_valid || sequencer_valid;
  assign request_op = host_valid ? host_op : sequencer_op;
  assign request_die = host_valid ? host_die : sequencer_die;
  assign request_address = host_valid ? host_address : sequencer_address;
  assign request_data = host_valid ? host_data : sequencer_data;
  assign host_ready = master && request_ready;
  assign host_answer_valid = answer_valid && host_asked;
  assign host_answer_silent = answer_silent;
  assign host_answer_data = answer_data;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) host_asked <= 1'b0;
    else if (host_valid && request_ready) host_asked <= 1'b1;
    else if (sequencer_valid && request_ready) host_asked <= 1'b0;

  assign to_me = command_die == chip_id || command_die == SB_BROADCAST;
  assign train = command_valid && command_op == OP_TRAIN && to_me;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      host_selected <= 4'd8;
      host_read <= 1'b0;
      sleep <= 1'b0;
    end else if (command_valid) begin
      if (command_op == OP_SELECT) begin
        host_selected <= command_die;
        host_read <= command_data[0];
      end
      if (command_op == OP_SLEEP && to_me) sleep <= 1'b1;
      if (command_op == OP_WAKE && to_me) sleep <= 1'b0;
    end

  // calibration
  logic [15:0] sampler_pair;
  logic [95:0] trims;
  logic offset_done, line_busy, line_done, few_edges, trim_fault;
  logic [15:0] out_of_range;
  logic [5:0] line_cal_code;
  logic [6:0] codes_per_ui, tap1_bound, tap2_bound, tap3_bound, default_codes;
  logic calibrate, remeasure, trim_start;

  for (genvar b = 0; b < 8; b++) begin : pairs
    assign sampler_pair[2 * b] = sampler_even[b];
    assign sampler_pair[2 * b + 1] = sampler_odd[b];
    assign trim_even[b] = trims[12 * b +: 6];
    assign trim_odd[b] = trims[12 * b + 6 +: 6];
  end

  offset_cal offset_cal (
    .clk, .rst_n, .start(calibrate), .sampler(sampler_pair), .trim(trims), .mute,
    .busy(), .done(offset_done), .out_of_range
  );

  line_cal line_cal (
    .clk, .rst_n, .start(calibrate || remeasure), .trim_start, .line_sample, .line_sample_fall,
    .default_codes, .tap1_bound, .tap2_bound, .tap3_bound, .code(line_cal_code),
    .busy(line_busy), .done(line_done), .codes_per_ui, .tau_tap, .few_edges, .strobe_trim,
    .trim_fault
  );

  // checkers and deskew
  logic [7:0][4:0] errors_even, errors_odd;
  logic [7:0] active, checked, locked, msb_first;
  logic [7:0][15:0] error_count;
  logic check, clear_errors, deskew_start, deskew_latch, deskew_read, relock;
  logic fine_start, fine_latch, write_ok;
  logic deskew_busy, deskew_done;
  logic [7:0][5:0] sweep_codes, found_codes, write_codes, read_codes;
  logic [7:0] no_input, no_pass;

  for (genvar b = 0; b < 8; b++) begin : checkers
    prbs7_chk bit_checker (
      .clk, .rst_n, .enable(check || !training), .clear(clear_errors || deskew_start),
      .relock, .word(rx_word[b]), .errors_even(errors_even[b]), .errors_odd(errors_odd[b]),
      .active(active[b]), .checked(checked[b]), .locked(locked[b]), .msb_first(msb_first[b]),
      .error_count(error_count[b])
    );
  end

  // a die whose write codes did not train has nothing to re-centre
  deskew deskew (
    .clk, .rst_n, .start(deskew_start), .fine_start(fine_start && write_ok),
    .base_codes(write_codes), .errors_even, .errors_odd, .checked, .active, .relock,
    .sweep_codes, .code(found_codes), .busy(deskew_busy), .done(deskew_done), .no_input, .no_pass
  );

  // sequencer
  logic frame_start, frame_stop, framed;
  logic [3:0] selected, recorded_temperature, temperature_step;
  logic read;
  logic [1:0] source;
  logic [15:0] sequence_flags, write_cycles, read_cycles;
  logic read_ok;
  logic guard, id_mismatch, tx_allowed;
  logic [8:0][15:0] die_status;
  logic [8:0] silent;

  sequencer sequencer (
    .clk, .rst_n, .master, .chip_id, .train, .temperature, .temperature_step,
    .deskew_done, .deskew_no_input(|no_input), .deskew_no_pass(|no_pass), .framed,
    .host_selected, .host_read, .calibrate, .remeasure, .trim_start, .deskew_start,
    .deskew_latch, .deskew_read, .fine_start, .fine_latch,
    .frame_start, .frame_stop, .selected, .read, .source, .check, .training,
    .recorded_temperature, .write_cycles, .read_cycles, .write_ok, .read_ok,
    .flags(sequence_flags), .request_ready, .host_request(host_valid), .answer_valid,
    .answer_silent, .answer_data, .request_valid(sequencer_valid), .request_op(sequencer_op),
    .request_die(sequencer_die), .request_address(sequencer_address),
    .request_data(sequencer_data), .die_status, .silent
  );

  // registers
  logic [7:0][15:0] trim_pairs;
  logic load_codes;

  for (genvar b = 0; b < 8; b++) begin : trim_fields
    assign trim_pairs[b] = {2'd0, trim_odd[b], 2'd0, trim_even[b]};
  end

  logic register_write;

  assign load_codes = deskew_latch && deskew_done;
  assign register_write = command_valid && command_op == OP_WRITE && command_die == chip_id;

  regs regs (
    .clk, .rst_n, .chip_id, .coil_id,
    .write_valid(register_write),
    .write_address(command_address), .write_data(command_data), .capture(command_valid),
    .read_address(command_address), .read_data,
    .load_write_codes(load_codes && !deskew_read), .load_read_codes(load_codes && deskew_read),
    .load_fine_codes(fine_latch && deskew_done && write_ok), .found_codes, .flags, .temperature,
    .recorded_temperature, .codes_per_ui, .tau_tap, .strobe_trim,
    .trims_even_odd(trim_pairs), .error_count, .locked, .msb_first, .write_cycles, .read_cycles,
    .selected, .read, .guard, .sleep, .die_status, .silent, .write_codes, .read_codes, .tap1_bound, .tap2_bound,
    .tap3_bound, .default_codes, .temperature_step, .clear_errors
  );

  // lines
  for (genvar b = 0; b < 8; b++) begin : lines
    assign line_code[b] = line_busy ? line_cal_code
                        : deskew_busy ? sweep_codes[b]
                        : read ? read_codes[b] : write_codes[b];
  end

  // relay path

  assign tx_allowed = read ? (chip_id == 4'd8 || read_ok) : (chip_id == 4'd0 || write_ok);

  relay_ctrl relay_ctrl (
    .clk, .rst_n, .chip_id, .coil_id, .selected, .read, .sleep(sleep && !training), .tx_allowed,
    .state, .txen, .rxen, .sample, .guard, .id_mismatch
  );

  // framing on the receiving dies
  logic receives_frame;
  assign receives_frame = read ? chip_id != 4'd8 : chip_id != 4'd0;

  gearbox gearbox (
    .clk, .rst_n, .start(frame_start && receives_frame), .stop(frame_stop && receives_frame), .read,
    .raw(rx_word), .aligned(core_out), .framed, .frame_fail()
  );

  assign core_valid = framed && !training;

  // transmitted words
  logic [2:0] frame_tick;
  logic [15:0] prbs_word;
  logic prbs_on;

  // Icarus drives X into a port whose expression names a package constant, so a wire stands between
  assign prbs_on = source == SOURCE_PRBS;

  prbs7_gen generator (.clk, .rst_n, .enable(prbs_on), .word(prbs_word));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) frame_tick <= '0;
    else frame_tick <= frame_tick + 3'd1;

  assign tx_local = source != SOURCE_RELAY;

  for (genvar b = 0; b < 8; b++) begin : launch
    assign tx_word[b] = source == SOURCE_PRBS ? prbs_word
                      : source == SOURCE_FRAME ? (frame_tick == 0 ? FRAME_WORD : 16'h0000)
                      : source == SOURCE_CORE ? core_in[b]
                      : 16'h0000;
  end

  // status
  always_comb begin
    flags = sequence_flags;
    flags[FLAG_CAL_DONE] = offset_done && line_done;
    flags[FLAG_OFFSET_RANGE] = |out_of_range;
    flags[FLAG_LINE_EDGES] = few_edges;
    flags[FLAG_STROBE_TRIM] = trim_fault;
    flags[FLAG_SLEEP] = sleep;
    flags[FLAG_ID_MISMATCH] = id_mismatch;
  end

endmodule
