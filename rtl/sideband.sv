// Bonded open-drain serial line shared by the controller and every die, eight 500 MHz cycles a bit.
// A command is a low start bit, op, die, address, data and a high stop bit, and every die decodes
// every command, since selection concerns them all. A read is answered by the addressed die alone
// after two idle bits: a low start bit, its own ID, the data and a stop bit. All dies then ignore the
// line for the whole reply window, so that a reply is never taken for a command. The master times the
// reply on its own clock and reports silence when no start bit comes, so a die without a clock can
// never read as all ones.
module sideband (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        master,
  input  logic [3:0]  my_id,
  input  logic        line,
  output logic        pull,
  // commands heard on the line
  output logic        command_valid,
  output logic [3:0]  command_op,
  output logic [3:0]  command_die,
  output logic [7:0]  command_address,
  output logic [15:0] command_data,
  input  logic [15:0] read_data,
  // master requests
  input  logic        request_valid,
  input  logic [3:0]  request_op,
  input  logic [3:0]  request_die,
  input  logic [7:0]  request_address,
  input  logic [15:0] request_data,
  output logic        request_ready,
  output logic        answer_valid,
  output logic        answer_silent,
  output logic [15:0] answer_data
);
  import relay_pkg::*;

  localparam int BIT = SB_BIT_CYCLES;
  localparam int WINDOW_BITS = SB_REPLY_WAIT_BITS + SB_REPLY_BITS + 4;

  // line synchroniser
  logic [1:0] sync;
  logic level;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b11;
    else sync <= {sync[0], line};
  assign level = sync[1];

  // receiver and reply
  localparam logic [2:0] LISTEN = 3'd0, RECEIVE = 3'd1, GAP = 3'd2, REPLY = 3'd3, QUIET = 3'd4;
  logic [2:0] listen_state;
  logic [3:0] listen_cycle;
  logic [5:0] listen_bits;
  logic [SB_FRAME_BITS-3:0] frame;
  logic [9:0] quiet_cycles;
  logic [SB_REPLY_BITS-1:0] reply;
  logic reply_pull;

  // The shift registers carry no reset. A frame is read after all its bits have shifted in, a reply
  // after it is loaded in the gap, a command after it is loaded, and an answer after all its bits.
  always_ff @(posedge clk) begin
    if (listen_state == RECEIVE && listen_cycle == 4'(BIT - 1) && listen_bits != 0
        && listen_bits != 6'(SB_FRAME_BITS - 1))
      frame <= {frame[SB_FRAME_BITS-4:0], level};

    if (listen_state == GAP && quiet_cycles == 10'(2 * BIT - 1))
      reply <= {1'b0, my_id, read_data, 1'b1};
    else if (listen_state == REPLY && listen_cycle == 4'(BIT - 1))
      reply <= {reply[SB_REPLY_BITS-2:0], 1'b1};
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      listen_state <= LISTEN;
      listen_cycle <= '0;
      listen_bits <= '0;
      quiet_cycles <= '0;
      reply_pull <= 1'b0;
      command_valid <= 1'b0;
      command_op <= '0;
      command_die <= '0;
      command_address <= '0;
      command_data <= '0;
    end else begin
      command_valid <= 1'b0;
      case (listen_state)
        LISTEN:
          if (!level) begin
            listen_state <= RECEIVE;
            listen_cycle <= 4'(BIT / 2);
            listen_bits <= '0;
          end
        RECEIVE:
          if (listen_cycle == 4'(BIT - 1)) begin
            // sample at mid-bit, the start bit first
            listen_cycle <= '0;
            if (listen_bits == 0 && level) listen_state <= LISTEN;
            else begin
              listen_bits <= listen_bits + 6'd1;
              if (listen_bits == 6'(SB_FRAME_BITS - 1)) begin
                if (level) begin
                  command_valid <= 1'b1;
                  command_op <= frame[SB_FRAME_BITS-3 -: 4];
                  command_die <= frame[SB_FRAME_BITS-7 -: 4];
                  command_address <= frame[23:16];
                  command_data <= frame[15:0];
                end
                if (level && frame[SB_FRAME_BITS-3 -: 4] == OP_READ) begin
                  listen_state <= frame[SB_FRAME_BITS-7 -: 4] == my_id ? GAP : QUIET;
                  quiet_cycles <= '0;
                end else listen_state <= level ? LISTEN : QUIET;
              end
            end
          end else listen_cycle <= listen_cycle + 4'd1;
        GAP: begin
          quiet_cycles <= quiet_cycles + 10'd1;
          if (quiet_cycles == 10'(2 * BIT - 1)) begin
            listen_state <= REPLY;
            listen_cycle <= '0;
            listen_bits <= '0;
          end
        end
        REPLY: begin
          quiet_cycles <= quiet_cycles + 10'd1;
          reply_pull <= !reply[SB_REPLY_BITS-1];
          if (listen_cycle == 4'(BIT - 1)) begin
            listen_cycle <= '0;
            listen_bits <= listen_bits + 6'd1;
            if (listen_bits == 6'(SB_REPLY_BITS - 1)) listen_state <= QUIET;
          end else listen_cycle <= listen_cycle + 4'd1;
        end
        QUIET: begin
          // sit out the reply window, then wait for an idle line
          reply_pull <= 1'b0;
          if (quiet_cycles >= 10'(WINDOW_BITS * BIT)) begin
            if (level) listen_state <= LISTEN;
          end else quiet_cycles <= quiet_cycles + 10'd1;
        end
        default: listen_state <= LISTEN;
      endcase
    end

  // master: send a command, then time the reply
  localparam logic [2:0] READY = 3'd0, SEND = 3'd1, WAIT = 3'd2, ANSWER = 3'd3, HOLD = 3'd4;
  logic [2:0] send_state;
  logic [3:0] send_cycle;
  logic [5:0] send_bits;
  logic [SB_FRAME_BITS-1:0] command;
  logic [9:0] window_cycles;
  logic [SB_REPLY_BITS-2:0] answer;
  logic [3:0] asked_die;
  logic send_pull;
  logic is_read;

  assign request_ready = master && send_state == READY;
  assign pull = reply_pull || send_pull;

  always_ff @(posedge clk) begin
    if (send_state == READY && master && request_valid)
      command <= {1'b0, request_op, request_die, request_address, request_data, 1'b1};
    else if (send_state == SEND && send_cycle == 4'(BIT - 1))
      command <= {command[SB_FRAME_BITS-2:0], 1'b1};

    if (send_state == ANSWER && send_cycle == 4'(BIT - 1))
      answer <= {answer[SB_REPLY_BITS-3:0], level};
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      send_state <= READY;
      send_cycle <= '0;
      send_bits <= '0;
      window_cycles <= '0;
      asked_die <= '0;
      send_pull <= 1'b0;
      is_read <= 1'b0;
      answer_valid <= 1'b0;
      answer_silent <= 1'b0;
      answer_data <= '0;
    end else begin
      answer_valid <= 1'b0;
      case (send_state)
        READY:
          if (master && request_valid) begin
            asked_die <= request_die;
            is_read <= request_op == OP_READ;
            send_state <= SEND;
            send_cycle <= '0;
            send_bits <= '0;
          end
        SEND: begin
          send_pull <= !command[SB_FRAME_BITS-1];
          if (send_cycle == 4'(BIT - 1)) begin
            send_cycle <= '0;
            send_bits <= send_bits + 6'd1;
            if (send_bits == 6'(SB_FRAME_BITS - 1)) begin
              send_state <= is_read ? WAIT : HOLD;
              window_cycles <= '0;
            end
          end else send_cycle <= send_cycle + 4'd1;
        end
        WAIT: begin
          // the reply must start within its wait, counted on this clock
          send_pull <= 1'b0;
          window_cycles <= window_cycles + 10'd1;
          if (!level && window_cycles > 10'd2) begin
            send_state <= ANSWER;
            send_cycle <= 4'(BIT / 2);
            send_bits <= '0;
          end else if (window_cycles == 10'(SB_REPLY_WAIT_BITS * BIT)) begin
            answer_silent <= 1'b1;
            answer_data <= '0;
            send_state <= HOLD;
          end
        end
        ANSWER: begin
          window_cycles <= window_cycles + 10'd1;
          if (send_cycle == 4'(BIT - 1)) begin
            send_cycle <= '0;
            send_bits <= send_bits + 6'd1;
            if (send_bits == 6'(SB_REPLY_BITS - 1)) begin
              // start bit still in answer's top, stop bit sampled now
              answer_silent <= !(level && answer[SB_REPLY_BITS-2] == 1'b0
                                 && answer[SB_REPLY_BITS-3 -: 4] == asked_die);
              answer_data <= answer[15:0];
              send_state <= HOLD;
            end
          end else send_cycle <= send_cycle + 4'd1;
        end
        HOLD: begin
          // a gap after every command, the whole reply window after a read
          send_pull <= 1'b0;
          window_cycles <= window_cycles + 10'd1;
          if (window_cycles >= 10'(is_read ? (WINDOW_BITS + 2) * BIT : 2 * BIT)) begin
            send_state <= READY;
            if (is_read) answer_valid <= 1'b1;
            else answer_silent <= 1'b0;
          end
        end
        default: send_state <= READY;
      endcase
    end

endmodule
