// Relay path of one die. The bonded coil ID is the site the die transmits up on; it receives writes
// from below on the site before it, and reads swap Tx and Rx on the same two sites. The die's state
// follows from the selected die and the direction: dies between the controller and the selected die
// repeat, the selected die receives a write or launches a read, and dies beyond it only listen. A
// direction change turns every transceiver off for a guard time first, and so does a wake, so that no
// two dies drive one site. The controller has ID 0 and no die below it. A die that did not train
// keeps its transmitter off, so the die above it sees no input rather than errors.
module relay_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] chip_id,
  input  logic [1:0] coil_id,
  input  logic [3:0] selected,
  input  logic       read,
  input  logic       sleep,
  input  logic       tx_allowed,
  output logic [1:0] state,
  output logic [2:0] txen,
  output logic [2:0] rxen,
  output logic [2:0] sample,
  output logic       guard,
  output logic       id_mismatch
);
  import relay_pkg::*;

  logic [1:0] up_site, down_site;
  logic last_read, last_sleep;
  logic [5:0] guard_count;
  logic tx_on, rx_on;

  // sites
  always_comb begin
    up_site = coil_id;
    down_site = coil_id == 2'd0 ? 2'd2 : coil_id - 2'd1;
    id_mismatch = coil_id == 2'd3 || 2'(chip_id % 4'd3) != coil_id;
  end

  // state
  always_comb begin
    if (sleep) state = STATE_SLEEP;
    else if (chip_id < selected) state = STATE_REPEAT;
    else if (chip_id == selected) state = STATE_SELECT;
    else state = STATE_RECEIVE;

    case (state)
      STATE_REPEAT: begin
        tx_on = 1'b1;
        rx_on = 1'b1;
      end
      STATE_SELECT: begin
        tx_on = read;
        rx_on = !read;
      end
      STATE_RECEIVE: begin
        tx_on = 1'b0;
        rx_on = 1'b1;
      end
      default: begin
        tx_on = 1'b0;
        rx_on = 1'b0;
      end
    endcase
    if (chip_id == 4'd0) begin
      tx_on = tx_on && !read;
      rx_on = rx_on && read;
    end
    tx_on = tx_on && tx_allowed;
  end

  // A transmitting site keeps Rxen high with its samplers unclocked. The front end's damping stops
  // the nested Rx coil ringing, and cutting the coil does not.
  always_comb begin
    txen = '0;
    sample = '0;
    if (!guard && !id_mismatch) begin
      txen[read ? down_site : up_site] = tx_on;
      sample[read ? up_site : down_site] = rx_on;
    end
    rxen = txen | sample;
  end

  // turnaround and wake guard
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      last_read <= 1'b0;
      last_sleep <= 1'b0;
      guard_count <= 6'(TURN_CYCLES);
    end else begin
      last_read <= read;
      last_sleep <= sleep;
      if (read != last_read || (last_sleep && !sleep)) guard_count <= 6'(TURN_CYCLES);
      else if (guard_count != 0) guard_count <= guard_count - 6'd1;
    end

  assign guard = guard_count != 0 || read != last_read || (last_sleep && !sleep);

endmodule
