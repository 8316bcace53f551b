// Word alignment of the eight bits on the 500 MHz side. The deserialiser on each bit's delayed clock
// hands over 16-bit words whose boundary falls anywhere in the stream; a window over the last two
// words, moved one bit at a time, finds the framing word on each bit. Bits that train on different
// spans land whole words apart as well, so each bit then gets a delay of up to seven words that puts
// its framing word on the same cycle as the latest bit's. A last frame checks the alignment. Writes
// and reads arrive through different dies and codes, so each direction keeps its own alignment.
module gearbox (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,
  input  logic             stop,
  input  logic             read,
  input  logic [7:0][15:0] raw,
  output logic [7:0][15:0] aligned,
  output logic             framed,
  output logic             frame_fail
);
  import relay_pkg::*;

  localparam logic [1:0] IDLE = 2'd0, SEARCH = 2'd1, MEASURE = 2'd2, CHECK = 2'd3;

  logic [1:0] state;
  logic [2:0] tick;
  logic [3:0] wait_count;
  logic [7:0][15:0] previous, window;
  logic [7:0][3:0] slip, idle, slip_write, slip_read;
  logic [7:0][2:0] match_tick, delay, delay_write, delay_read;
  logic [7:0] found, measured;
  logic [7:0] at_frame, aligned_frame;
  logic [7:0][2:0] relative;
  logic [2:0] latest;

  assign slip = read ? slip_read : slip_write;
  assign delay = read ? delay_read : delay_write;

  always_comb begin
    for (int b = 0; b < 8; b++) begin
      window[b] = 16'({raw[b], previous[b]} >> slip[b]);
      at_frame[b] = window[b] == FRAME_WORD;
    end

    // delays from each bit's match cycle, relative to bit 0 within half a frame period
    latest = '0;
    for (int b = 0; b < 8; b++) begin
      relative[b] = match_tick[b] - match_tick[0];
      if ($signed(relative[b]) > $signed(latest)) latest = relative[b];
    end
  end

  // Words and their history carry no reset. They shift on every clock, reset or not, and a delay
  // other than zero, which reads the history, is set only after a framing search.
  always_ff @(posedge clk) previous <= raw;

  // word delays
  for (genvar b = 0; b < 8; b++) begin : delays
    logic [111:0] history;

    always_ff @(posedge clk) history <= {history[95:0], window[b]};

    assign aligned[b] = delay[b] == 0 ? window[b] : history[16 * (delay[b] - 3'd1) +: 16];
    assign aligned_frame[b] = aligned[b] == FRAME_WORD;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      tick <= '0;
      wait_count <= '0;
      slip_write <= '0;
      slip_read <= '0;
      idle <= '0;
      match_tick <= '0;
      delay_write <= '0;
      delay_read <= '0;
      found <= '0;
      measured <= '0;
      framed <= 1'b0;
      frame_fail <= 1'b0;
    end else begin
      tick <= tick + 3'd1;

      if (start) begin
        state <= SEARCH;
        found <= '0;
        measured <= '0;
        idle <= '0;
        if (read) delay_read <= '0;
        else delay_write <= '0;
        framed <= 1'b0;
        frame_fail <= 1'b0;
      end else if (stop && state != IDLE) begin
        state <= IDLE;
        frame_fail <= 1'b1;
      end else
        case (state)
          SEARCH: begin
            // slip each bit until its framing word shows
            for (int b = 0; b < 8; b++)
              if (!found[b]) begin
                if (at_frame[b]) found[b] <= 1'b1;
                else if (idle[b] == 4'(FRAME_PERIOD)) begin
                  idle[b] <= '0;
                  if (read) slip_read[b] <= slip[b] + 4'd1;
                  else slip_write[b] <= slip[b] + 4'd1;
                end else idle[b] <= idle[b] + 4'd1;
              end
            if (&found) state <= MEASURE;
          end
          MEASURE: begin
            for (int b = 0; b < 8; b++)
              if (at_frame[b]) begin
                match_tick[b] <= tick;
                measured[b] <= 1'b1;
              end
            if (&measured) begin
              for (int b = 0; b < 8; b++)
                if (read) delay_read[b] <= latest - relative[b];
                else delay_write[b] <= latest - relative[b];
              wait_count <= '0;
              state <= CHECK;
            end
          end
          CHECK: begin
            // one settling period, then the framing word must land on every bit at once
            wait_count <= wait_count + 4'd1;
            if (wait_count >= 4'(FRAME_PERIOD) && |aligned_frame) begin
              state <= IDLE;
              if (&aligned_frame) framed <= 1'b1;
              else frame_fail <= 1'b1;
            end
          end
          default: ;
        endcase
    end

endmodule
