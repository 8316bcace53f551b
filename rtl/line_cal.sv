// Delay-line calibration against the die's own clock. A flip-flop on the undelayed 4 GHz clock samples
// the line output while the code sweeps 0 to 63; its reading changes each time the line delay passes
// another half clock period, that is one UI, so the distance between two changes is the codes per UI.
// A line whose range spans less than two UIs may show a single change. No second change fell in
// range on either side of it, so the codes per UI are at least the larger of the codes before and
// after it, and we take that or the register default, whichever is larger. With no change at all the
// default stands and a flag says so. The tau tap follows from the codes per UI through three bounds,
// since the pulse cell's inverters track the line's.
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
  logic [6:0] spacing, found, single, after_edge;
  logic finishing, calibrated;

  assign reading = (3'(ones) + 3'(line_sample)) * 2 > 3'(SAMPLES);

  // bound from a single change
  always_comb begin
    after_edge = 7'd64 - 7'(first_edge);
    single = 7'(first_edge) > after_edge ? 7'(first_edge) : after_edge;
    if (default_codes > single) single = default_codes;
  end

  // the default until the first calibration ends
  always_comb begin
    codes_per_ui = calibrated ? found : default_codes;
    if (codes_per_ui >= tap3_bound) tau_tap = 2'd3;
    else if (codes_per_ui >= tap2_bound) tau_tap = 2'd2;
    else if (codes_per_ui >= tap1_bound) tau_tap = 2'd1;
    else tau_tap = 2'd0;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code <= '0;
      phase <= '0;
      ones <= '0;
      busy <= 1'b0;
      done <= 1'b0;
      finishing <= 1'b0;
      calibrated <= 1'b0;
      last_reading <= 1'b0;
      edges <= '0;
      first_edge <= '0;
      spacing <= '0;
      found <= '0;
      few_edges <= 1'b0;
    end else if (start) begin
      code <= '0;
      phase <= '0;
      ones <= '0;
      busy <= 1'b1;
      done <= 1'b0;
      finishing <= 1'b0;
      edges <= '0;
      few_edges <= 1'b0;
    end else if (finishing) begin
      finishing <= 1'b0;
      busy <= 1'b0;
      done <= 1'b1;
      calibrated <= 1'b1;
      few_edges <= edges == 2'd0;
      case (edges)
        2'd0: found <= default_codes;
        2'd1: found <= single;
        default: found <= spacing;
      endcase
    end else if (busy) begin
      if (phase >= 3'(SETTLE)) ones <= ones + 2'(line_sample);
      if (phase == 3'(DWELL - 1)) begin
        phase <= '0;
        ones <= '0;
        last_reading <= reading;

        // changes of the reading
        if (code != 0 && reading != last_reading && edges != 2'd2) begin
          edges <= edges + 2'd1;
          if (edges == 2'd0) first_edge <= code;
          else spacing <= 7'(code) - 7'(first_edge);
        end

        if (code == 6'd63) finishing <= 1'b1;
        else code <= code + 6'd1;
      end else phase <= phase + 3'(1);
    end

endmodule
