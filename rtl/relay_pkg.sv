// Shared constants of the relay logic
package relay_pkg;

  // timeline in 500 MHz cycles
  localparam int CAL_CYCLES = 500;
  localparam int TRIM_CYCLES = 256;
  localparam int LINE_CYCLES = 336;
  localparam int SLOT_CYCLES = 1040;
  localparam int FINE_CYCLES = 160;
  localparam int FRAME_CYCLES = 256;
  localparam int TURN_CYCLES = 32;
  localparam int POLL_CYCLES = 1000;

  // framing: one word then seven zero words on every bit
  localparam logic [15:0] FRAME_WORD = 16'hB3C5;
  localparam int FRAME_PERIOD = 8;

  // sideband
  localparam int SB_BIT_CYCLES = 8;
  localparam int SB_FRAME_BITS = 34;
  localparam int SB_REPLY_BITS = 22;
  localparam int SB_REPLY_WAIT_BITS = 8;
  localparam logic [3:0] SB_BROADCAST = 4'hF;

  localparam logic [3:0] OP_WRITE = 4'd1;
  localparam logic [3:0] OP_READ = 4'd2;
  localparam logic [3:0] OP_SELECT = 4'd3;
  localparam logic [3:0] OP_SLEEP = 4'd4;
  localparam logic [3:0] OP_WAKE = 4'd5;
  localparam logic [3:0] OP_TRAIN = 4'd6;

  // status flags
  localparam int FLAG_CAL_DONE = 0;
  localparam int FLAG_OFFSET_RANGE = 1;
  localparam int FLAG_LINE_EDGES = 2;
  localparam int FLAG_WRITE_NO_INPUT = 3;
  localparam int FLAG_WRITE_NO_PASS = 4;
  localparam int FLAG_WRITE_FRAME = 5;
  localparam int FLAG_READ_NO_INPUT = 6;
  localparam int FLAG_READ_NO_PASS = 7;
  localparam int FLAG_READ_FRAME = 8;
  localparam int FLAG_TEMPERATURE = 9;
  localparam int FLAG_WRITE_TRAINED = 10;
  localparam int FLAG_READ_TRAINED = 11;
  localparam int FLAG_SLEEP = 12;
  localparam int FLAG_ID_MISMATCH = 13;
  localparam int FLAG_SLOT_TIMEOUT = 14;
  localparam int FLAG_STROBE_TRIM = 15;

  // relay states
  localparam logic [1:0] STATE_RECEIVE = 2'd0;
  localparam logic [1:0] STATE_REPEAT = 2'd1;
  localparam logic [1:0] STATE_SELECT = 2'd2;
  localparam logic [1:0] STATE_SLEEP = 2'd3;

  // transmit sources
  localparam logic [1:0] SOURCE_RELAY = 2'd0;
  localparam logic [1:0] SOURCE_PRBS = 2'd1;
  localparam logic [1:0] SOURCE_FRAME = 2'd2;
  localparam logic [1:0] SOURCE_CORE = 2'd3;

endpackage
