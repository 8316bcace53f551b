// Delay-line calibration against the die's own clock. A flip-flop on the undelayed 4 GHz clock samples
// the line output while the code sweeps 0 to 63; its reading changes each time the line delay passes
// another half clock period, that is one UI, so the distance between two changes is the codes per UI.
// With fewer than two changes in range the default from the registers stands and a flag says so.
// The tau tap follows from the codes per UI through three bounds, since the pulse cell's inverters
// track the line's.
module line_cal #(
  parameter int SETTLE = 2,
  parameter int SAMPLES = 3
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       line_sample,
  input  logic [6:0] default_codes,
  input  logic [6:0] tap1_bound,
  input  logic [6:0] tap2_bound,
  input  logic [6:0] tap3_bound,
  output logic [5:0] code,
  output logic       busy,
  output logic       done,
  output logic [6:0] codes_per_ui,
  output logic [1:0] tau_tap,
  output logic       few_edges
);

  localparam int DWELL = SETTLE + SAMPLES;

  logic [2:0] phase;
  logic [1:0] ones;
  logic reading, last_reading;
  logic [1:0] edges;
  logic [5:0] first_edge;
  logic [6:0] measured;

  assign reading = (3'(ones) + 3'(line_sample)) * 2 > 3'(SAMPLES);

  always_comb begin
    measured = edges == 2'd2 ? codes_per_ui : default_codes;
    if (measured >= tap3_bound) tau_tap = 2'd3;
    else if (measured >= tap2_bound) tau_tap = 2'd2;
    else if (measured >= tap1_bound) tau_tap = 2'd1;
    else tau_tap = 2'd0;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code <= '0;
      phase <= '0;
      ones <= '0;
      busy <= 1'b0;
      done <= 1'b0;
      last_reading <= 1'b0;
      edges <= '0;
      first_edge <= '0;
      codes_per_ui <= '0;
      few_edges <= 1'b0;
    end else if (start) begin
      code <= '0;
      phase <= '0;
      ones <= '0;
      busy <= 1'b1;
      done <= 1'b0;
      edges <= '0;
      few_edges <= 1'b0;
    end else if (busy) begin
      if (phase >= 3'(SETTLE)) ones <= ones + 2'(line_sample);
      if (phase == 3'(DWELL - 1)) begin
        phase <= '0;
        ones <= '0;
        last_reading <= reading;

        // two changes give the codes per UI
        if (code != 0 && reading != last_reading && edges != 2'd2) begin
          edges <= edges + 2'd1;
          if (edges == 2'd0) first_edge <= code;
          else codes_per_ui <= 7'(code) - 7'(first_edge);
        end

        if (code == 6'd63) begin
          busy <= 1'b0;
          done <= 1'b1;
          few_edges <= !(edges == 2'd2 || (edges == 2'd1 && reading != last_reading));
        end else code <= code + 6'd1;
      end else phase <= phase + 3'(1);
    end

endmodule
