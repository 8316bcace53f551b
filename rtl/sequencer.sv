// Training timeline of a die, and on the controller the master's flag sweep and polling. Every die
// counts the same cycles from reset or from a broadcast train command: calibration, one strobe-trim
// turn a die from die 1 up, the codes per UI measured again, eight write slots (slot n trains die n
// on PRBS7 from die n-1, the controller for die 1), a fine pass a die from die 1 up with the whole
// stack relaying, write framing from the controller, a turnaround, eight read slots from the top down
// (slot k trains die 8-k on PRBS7 from the die above it, the controller last), and read framing from
// die 8. Each slot ends by time whatever its die did, so a die that cannot train flags itself and the
// dies above still finish their slots. After training the master reads every die's status, then
// polls one die at a time and starts a retraining of the stack when a die reports that its
// temperature code has moved.
module sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        master,
  input  logic [3:0]  chip_id,
  input  logic        train,
  input  logic [3:0]  temperature,
  input  logic [3:0]  temperature_step,
  input  logic        deskew_done,
  input  logic        deskew_no_input,
  input  logic        deskew_no_pass,
  input  logic        framed,
  input  logic [3:0]  host_selected,
  input  logic        host_read,
  // timeline
  output logic        calibrate,
  output logic        remeasure,
  output logic        trim_start,
  output logic        deskew_start,
  output logic        deskew_latch,
  output logic        deskew_read,
  output logic        fine_start,
  output logic        fine_latch,
  output logic        frame_start,
  output logic        frame_stop,
  output logic [3:0]  selected,
  output logic        read,
  output logic [1:0]  source,
  output logic        check,
  output logic        training,
  output logic [3:0]  recorded_temperature,
  output logic [15:0] write_cycles,
  output logic [15:0] read_cycles,
  output logic        write_ok,
  output logic        read_ok,
  output logic [15:0] flags,
  // master requests on the sideband
  input  logic        request_ready,
  input  logic        host_request,
  input  logic        answer_valid,
  input  logic        answer_silent,
  input  logic [15:0] answer_data,
  output logic        request_valid,
  output logic [3:0]  request_op,
  output logic [3:0]  request_die,
  output logic [7:0]  request_address,
  output logic [15:0] request_data,
  output logic [8:0][15:0] die_status,
  output logic [8:0]  silent
);
  import relay_pkg::*;

  localparam logic [3:0] CAL = 4'd0, TRIM = 4'd1, LINE = 4'd2, WRITE_SLOT = 4'd3, FINE = 4'd4,
                         WRITE_FRAME = 4'd5, TURN = 4'd6, READ_SLOT = 4'd7, READ_FRAME = 4'd8,
                         DONE = 4'd9;

  logic [3:0] phase;
  logic [3:0] slot;
  logic [10:0] count;
  logic [15:0] elapsed;
  logic [3:0] receiver, launcher;
  logic phase_end;
  logic temperature_moved;

  // who receives and who launches in this slot
  always_comb begin
    receiver = phase == READ_SLOT ? 4'd8 - slot : slot;
    launcher = phase == READ_SLOT ? receiver + 4'd1 : slot - 4'd1;
    case (phase)
      CAL: phase_end = count == 11'(CAL_CYCLES - 1);
      TRIM: phase_end = count == 11'(TRIM_CYCLES - 1);
      LINE: phase_end = count == 11'(LINE_CYCLES - 1);
      WRITE_SLOT, READ_SLOT: phase_end = count == 11'(SLOT_CYCLES - 1);
      FINE: phase_end = count == 11'(FINE_CYCLES - 1);
      WRITE_FRAME, READ_FRAME: phase_end = count == 11'(FRAME_CYCLES - 1);
      TURN: phase_end = count == 11'(TURN_CYCLES - 1);
      default: phase_end = 1'b0;
    endcase
  end

  // path and source
  always_comb begin
    selected = host_selected;
    read = host_read;
    source = SOURCE_CORE;
    check = 1'b0;
    deskew_read = phase == READ_SLOT;
    case (phase)
      CAL, TRIM, LINE: begin
        selected = 4'd0;
        read = 1'b0;
        source = SOURCE_RELAY;
      end
      FINE: begin
        selected = 4'd8;
        read = 1'b0;
        source = chip_id == 4'd0 ? SOURCE_PRBS : SOURCE_RELAY;
        check = chip_id == slot;
      end
      WRITE_SLOT, READ_SLOT: begin
        selected = phase == READ_SLOT ? launcher : receiver;
        read = phase == READ_SLOT;
        source = chip_id == launcher ? SOURCE_PRBS : SOURCE_RELAY;
        check = chip_id == receiver;
      end
      WRITE_FRAME, READ_FRAME: begin
        selected = 4'd8;
        read = phase == READ_FRAME;
        source = chip_id == (phase == READ_FRAME ? 4'd8 : 4'd0) ? SOURCE_FRAME : SOURCE_RELAY;
      end
      TURN: begin
        selected = 4'd8;
        read = 1'b1;
        source = SOURCE_RELAY;
      end
      default: if (chip_id != 4'd0 && chip_id != host_selected) source = SOURCE_RELAY;
    endcase
  end

  assign training = phase != DONE;
  assign calibrate = phase == CAL && count == 0 && slot == 0;
  assign remeasure = phase == LINE && count == 0;
  // the controller sends the strobe and needs no trim
  assign trim_start = phase == TRIM && count == 0 && chip_id == slot;
  assign fine_start = phase == FINE && count == 0 && chip_id == slot;
  assign fine_latch = phase == FINE && phase_end && chip_id == slot;
  assign deskew_start = (phase == WRITE_SLOT || phase == READ_SLOT) && count == 0
                        && chip_id == receiver;
  assign deskew_latch = (phase == WRITE_SLOT || phase == READ_SLOT) && phase_end
                        && chip_id == receiver;
  assign frame_start = (phase == WRITE_FRAME || phase == READ_FRAME) && count == 0;
  assign frame_stop = (phase == WRITE_FRAME || phase == READ_FRAME) && phase_end;

  always_comb begin
    temperature_moved = temperature_step != 0 && phase == DONE
      && (temperature > recorded_temperature ? temperature - recorded_temperature
                                             : recorded_temperature - temperature) >= temperature_step;
  end

  // timeline
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase <= CAL;
      slot <= '0;
      count <= '0;
      elapsed <= '0;
      write_cycles <= '0;
      read_cycles <= '0;
      write_ok <= 1'b0;
      read_ok <= 1'b0;
      recorded_temperature <= '0;
      flags <= '0;
    end else if (train) begin
      phase <= CAL;
      slot <= '0;
      count <= '0;
      elapsed <= '0;
      write_ok <= 1'b0;
      read_ok <= 1'b0;
      flags <= '0;
    end else begin
      if (phase != DONE) elapsed <= elapsed + 16'd1;
      if (calibrate) recorded_temperature <= temperature;
      if (temperature_moved) flags[FLAG_TEMPERATURE] <= 1'b1;

      // slot results
      if (deskew_latch) begin
        if (!deskew_done) flags[FLAG_SLOT_TIMEOUT] <= 1'b1;
        if (phase == WRITE_SLOT) begin
          flags[FLAG_WRITE_NO_INPUT] <= deskew_no_input || !deskew_done;
          flags[FLAG_WRITE_NO_PASS] <= deskew_no_pass;
          write_ok <= deskew_done && !deskew_no_input && !deskew_no_pass;
        end else begin
          flags[FLAG_READ_NO_INPUT] <= deskew_no_input || !deskew_done;
          flags[FLAG_READ_NO_PASS] <= deskew_no_pass;
          read_ok <= deskew_done && !deskew_no_input && !deskew_no_pass;
        end
      end

      // framing results, on the receiving dies only
      if (frame_stop) begin
        if (phase == WRITE_FRAME && chip_id != 4'd0) begin
          flags[FLAG_WRITE_FRAME] <= !framed;
          flags[FLAG_WRITE_TRAINED] <= framed && write_ok;
        end
        if (phase == READ_FRAME && chip_id != 4'd8) begin
          flags[FLAG_READ_FRAME] <= !framed;
          flags[FLAG_READ_TRAINED] <= framed && read_ok;
        end
      end
      if (phase == WRITE_FRAME && phase_end) write_cycles <= elapsed + 16'd1;
      if (phase == READ_FRAME && phase_end) read_cycles <= elapsed + 16'd1;

      if (phase_end) begin
        count <= '0;
        case (phase)
          CAL: begin
            phase <= TRIM;
            slot <= 4'd1;
          end
          TRIM:
            if (slot == 4'd8) phase <= LINE;
            else slot <= slot + 4'd1;
          LINE: begin
            phase <= WRITE_SLOT;
            slot <= 4'd1;
          end
          WRITE_SLOT:
            if (slot == 4'd8) begin
              phase <= FINE;
              slot <= 4'd1;
            end else slot <= slot + 4'd1;
          FINE:
            if (slot == 4'd8) phase <= WRITE_FRAME;
            else slot <= slot + 4'd1;
          WRITE_FRAME: phase <= TURN;
          TURN: begin
            phase <= READ_SLOT;
            slot <= 4'd1;
          end
          READ_SLOT:
            if (slot == 4'd8) phase <= READ_FRAME;
            else slot <= slot + 4'd1;
          default: phase <= DONE;
        endcase
      end else if (phase != DONE) count <= count + 11'd1;
    end

  // master: status sweep, then polling
  localparam logic [1:0] IDLE = 2'd0, ASK = 2'd1, LISTEN = 2'd2, RETRAIN = 2'd3;
  logic [1:0] master_state;
  logic [3:0] polled;
  logic sweeping;
  logic [9:0] poll_count;
  logic was_training;

  always_comb begin
    request_valid = master && !host_request && (master_state == ASK || master_state == RETRAIN);
    request_op = master_state == RETRAIN ? OP_TRAIN : OP_READ;
    request_die = master_state == RETRAIN ? SB_BROADCAST : polled;
    request_address = 8'h01;
    request_data = '0;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      master_state <= IDLE;
      polled <= 4'd1;
      sweeping <= 1'b0;
      poll_count <= '0;
      was_training <= 1'b1;
      die_status <= '0;
      silent <= '0;
    end else if (master) begin
      was_training <= training;
      case (master_state)
        IDLE:
          if (was_training && !training) begin
            sweeping <= 1'b1;
            polled <= 4'd1;
            master_state <= ASK;
          end else if (!training) begin
            poll_count <= poll_count + 10'd1;
            if (poll_count == 10'(POLL_CYCLES - 1)) begin
              poll_count <= '0;
              master_state <= ASK;
            end
          end
        ASK:
          if (training) master_state <= IDLE;
          else if (request_valid && request_ready) master_state <= LISTEN;
        LISTEN:
          if (answer_valid) begin
            silent[polled] <= answer_silent;
            die_status[polled] <= answer_silent ? 16'h0000 : answer_data;
            polled <= polled == 4'd8 ? 4'd1 : polled + 4'd1;
            if (!answer_silent && answer_data[FLAG_TEMPERATURE]) master_state <= RETRAIN;
            else if (sweeping && polled != 4'd8) master_state <= ASK;
            else begin
              sweeping <= 1'b0;
              master_state <= IDLE;
            end
          end
        RETRAIN:
          if (request_valid && request_ready) begin
            sweeping <= 1'b0;
            master_state <= IDLE;
          end
        default: master_state <= IDLE;
      endcase
    end

endmodule
