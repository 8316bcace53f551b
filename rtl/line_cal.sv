// Delay-line calibration and strobe trim. The code sweeps 0 to 63 while flip-flops on both edges of
// the undelayed clock sample the line output. The rising-edge reading changes every UI, which gives
// the codes per UI, and the two codes where the readings part give a first estimate of half a
// period. At the die's trim turn we find those codes again near the estimate, park the line between
// them and step the trim, and the midpoint of the trim codes where the readings turn is kept.
module line_cal #(
  parameter int SETTLE = 2,
  parameter int SAMPLES = 3,
  parameter int REACH = 6,
  parameter int TRIM_SETTLE = 8
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       trim_start,
  input  logic       line_sample,
  input  logic       line_sample_fall,
  input  logic [6:0] default_codes,
  input  logic [6:0] tap1_bound,
  input  logic [6:0] tap2_bound,
  input  logic [6:0] tap3_bound,
  output logic [5:0] code,
  output logic       busy,
  output logic       done,
  output logic [6:0] codes_per_ui,
  output logic [1:0] tau_tap,
  output logic       few_edges,
  output logic [3:0] strobe_trim,
  output logic       trim_fault
);

  localparam logic [1:0] SWEEP = 2'd0, FIND = 2'd1, TRIM = 2'd2;
  localparam logic [3:0] MID_TRIM = 4'd8;
  localparam int DWELL = SETTLE + SAMPLES;
  localparam int TRIM_DWELL = TRIM_SETTLE + SAMPLES;

  logic [1:0] mode;
  logic [3:0] phase, last_phase, trim_code;
  logic [1:0] ones, ones_fall;
  logic reading, reading_fall, last_reading, last_fall;
  logic [1:0] edges;
  logic [5:0] first_edge;
  logic [6:0] spacing, found, single, after_edge, measured;
  logic finishing, calibrated;

  // where each reading turns, in codes or trim codes
  logic rise_seen, fall_seen;
  logic [5:0] rise_code, fall_code, estimate, park, window_end;
  logic estimated;
  logic [6:0] apart, window_start;
  logic step_end, rise_turns, fall_turns;

  assign reading = (3'(ones) + 3'(line_sample)) * 2 > 3'(SAMPLES);
  assign reading_fall = (3'(ones_fall) + 3'(line_sample_fall)) * 2 > 3'(SAMPLES);
  assign last_phase = mode == TRIM ? 4'(TRIM_DWELL - 1) : 4'(DWELL - 1);
  assign step_end = phase == last_phase;

  // A line sweep notes the rising-edge reading turning to 1 and the falling-edge one turning to 0.
  // In the trim sweep a longer high phase turns both to 1.
  assign rise_turns = !last_reading && reading;
  assign fall_turns = mode == TRIM ? !last_fall && reading_fall : last_fall && !reading_fall;

  // bound from a single change
  always_comb begin
    after_edge = 7'd64 - 7'(first_edge);
    single = 7'(first_edge) > after_edge ? 7'(first_edge) : after_edge;
    if (default_codes > single) single = default_codes;
    case (edges)
      2'd0: measured = default_codes;
      2'd1: measured = single;
      default: measured = spacing;
    endcase
  end

  // the default until the first calibration ends
  always_comb begin
    codes_per_ui = calibrated ? found : default_codes;
    if (codes_per_ui >= tap3_bound) tau_tap = 2'd3;
    else if (codes_per_ui >= tap2_bound) tau_tap = 2'd2;
    else if (codes_per_ui >= tap1_bound) tau_tap = 2'd1;
    else tau_tap = 2'd0;
  end

  // The two changes belong to one half-period crossing only when they lie less than a UI apart;
  // otherwise the rising-edge change alone stands.
  always_comb begin
    apart = rise_code > fall_code ? 7'(rise_code) - 7'(fall_code) : 7'(fall_code) - 7'(rise_code);
    window_start = estimate > 6'(REACH) ? 7'(estimate) - 7'(REACH) : 7'd0;
    window_end = 7'(estimate) + 7'(REACH) > 7'd63 ? 6'd63 : estimate + 6'(REACH);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      mode <= SWEEP;
      code <= '0;
      phase <= '0;
      ones <= '0;
      ones_fall <= '0;
      busy <= 1'b0;
      done <= 1'b0;
      finishing <= 1'b0;
      calibrated <= 1'b0;
      last_reading <= 1'b0;
      last_fall <= 1'b0;
      edges <= '0;
      first_edge <= '0;
      spacing <= '0;
      found <= '0;
      few_edges <= 1'b0;
      rise_seen <= 1'b0;
      fall_seen <= 1'b0;
      rise_code <= '0;
      fall_code <= '0;
      estimate <= '0;
      estimated <= 1'b0;
      park <= '0;
      trim_code <= '0;
      strobe_trim <= MID_TRIM;
      trim_fault <= 1'b0;
    end else if (start) begin
      mode <= SWEEP;
      code <= '0;
      phase <= '0;
      ones <= '0;
      ones_fall <= '0;
      busy <= 1'b1;
      done <= 1'b0;
      finishing <= 1'b0;
      edges <= '0;
      few_edges <= 1'b0;
      rise_seen <= 1'b0;
      fall_seen <= 1'b0;
    end else if (trim_start) begin
      mode <= FIND;
      code <= 6'(window_start);
      phase <= '0;
      ones <= '0;
      ones_fall <= '0;
      rise_seen <= 1'b0;
      fall_seen <= 1'b0;
      trim_fault <= 1'b0;
      if (estimated) busy <= 1'b1;
      else begin
        trim_fault <= 1'b1;
        strobe_trim <= MID_TRIM;
      end
    end else if (finishing) begin
      finishing <= 1'b0;
      case (mode)
        SWEEP: begin
          busy <= 1'b0;
          done <= 1'b1;
          calibrated <= 1'b1;
          few_edges <= edges == 2'd0;
          found <= measured;
          estimated <= rise_seen || fall_seen;
          if (rise_seen && fall_seen && apart < measured)
            estimate <= 6'((7'(rise_code) + 7'(fall_code)) >> 1);
          else if (rise_seen) estimate <= rise_code;
          else estimate <= fall_code;
        end
        FIND:
          if (rise_seen && fall_seen) begin
            // park the line and step the trim from code 0
            mode <= TRIM;
            park <= 6'((7'(rise_code) + 7'(fall_code)) >> 1);
            code <= 6'((7'(rise_code) + 7'(fall_code)) >> 1);
            trim_code <= '0;
            strobe_trim <= '0;
            rise_seen <= 1'b0;
            fall_seen <= 1'b0;
            phase <= '0;
          end else begin
            busy <= 1'b0;
            trim_fault <= 1'b1;
            strobe_trim <= MID_TRIM;
          end
        default: begin
          busy <= 1'b0;
          if (rise_seen && fall_seen)
            strobe_trim <= 4'((5'(rise_code[3:0]) + 5'(fall_code[3:0])) >> 1);
          else begin
            trim_fault <= 1'b1;
            strobe_trim <= MID_TRIM;
          end
        end
      endcase
    end else if (busy) begin
      if (phase >= last_phase - 4'(SAMPLES - 1)) begin
        ones <= ones + 2'(line_sample);
        ones_fall <= ones_fall + 2'(line_sample_fall);
      end
      if (step_end) begin
        phase <= '0;
        ones <= '0;
        ones_fall <= '0;
        last_reading <= reading;
        last_fall <= reading_fall;

        // The first point of a sweep only sets the last readings. Only the first change of
        // each kind counts, as a line shorter than one period shows at most one.
        if (mode == TRIM) begin
          if (trim_code != 0 && rise_turns && !rise_seen) begin
            rise_seen <= 1'b1;
            rise_code <= 6'(trim_code);
          end
          if (trim_code != 0 && fall_turns && !fall_seen) begin
            fall_seen <= 1'b1;
            fall_code <= 6'(trim_code);
          end
          if (trim_code == 4'd15) finishing <= 1'b1;
          else begin
            trim_code <= trim_code + 4'd1;
            strobe_trim <= trim_code + 4'd1;
          end
        end else begin
          if (7'(code) != (mode == FIND ? window_start : 7'd0)) begin
            if (rise_turns && !rise_seen) begin
              rise_seen <= 1'b1;
              rise_code <= code;
            end
            if (fall_turns && !fall_seen) begin
              fall_seen <= 1'b1;
              fall_code <= code;
            end
          end

          // changes of the rising-edge reading
          if (mode == SWEEP && code != 0 && reading != last_reading && edges != 2'd2) begin
            edges <= edges + 2'd1;
            if (edges == 2'd0) first_edge <= code;
            else spacing <= 7'(code) - 7'(first_edge);
          end

          if (code == (mode == FIND ? window_end : 6'd63)) finishing <= 1'b1;
          else code <= code + 6'd1;
        end
      end else phase <= phase + 4'd1;
    end

endmodule
