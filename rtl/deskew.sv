// Per-bit deskew in the die's slot. All eight lines step through the 64 codes together; at each code
// the bit passes when its even and odd checkers see no error over the measured words. Each bit takes
// the centre of its widest passing span. A span cut off by code 0 or 63 may be a repeat of the eye
// one UI away and its centre is not the eye's, so it is used only when no span lies wholly inside.
// Where the eye shows only as its two cut ends, at code 0 and at code 63, the codes per UI from the
// line calibration join them into one eye and we take its centre. A bit that saw no PRBS activity
// at any code flags no input; one that saw activity but no passing code flags no pass.
module deskew #(
  parameter int SETTLE = 3,
  parameter int MEASURE = 9
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,
  input  logic [7:0][4:0]  errors_even,
  input  logic [7:0][4:0]  errors_odd,
  input  logic [7:0]       active,
  input  logic [6:0]       codes_per_ui,
  output logic [5:0]       sweep_code,
  output logic [7:0][5:0]  code,
  output logic             busy,
  output logic             done,
  output logic [7:0]       no_input,
  output logic [7:0]       no_pass
);

  localparam int DWELL = SETTLE + MEASURE;

  logic [3:0] phase;
  logic [7:0] failed, seen;
  logic [7:0] any_active;
  logic [7:0][5:0] run_start, best_start, high_start;
  logic [7:0][6:0] run_length, best_length, low_length, high_length;
  logic [7:0] pass;
  logic [7:0][5:0] span_start;
  logic [7:0][6:0] span_length;
  logic [7:0] span_closes, span_at_edge;
  logic [7:0][7:0] joined;

  // span that closes at this code
  always_comb begin
    for (int b = 0; b < 8; b++) begin
      pass[b] = !failed[b] && seen[b];
      span_start[b] = (pass[b] && run_length[b] == 0) ? sweep_code : run_start[b];
      span_length[b] = run_length[b] + 7'(pass[b]);
      span_closes[b] = span_length[b] != 0 && (!pass[b] || sweep_code == 6'd63);
      span_at_edge[b] = span_start[b] == 6'd0 || (pass[b] && sweep_code == 6'd63);

      // centre of an eye cut in two: low end 0 .. low_length-1, high end high_start .. 63
      joined[b] = (8'(low_length[b]) - 8'd1 + 8'(codes_per_ui) + 8'(high_start[b])) >> 1;
      if (joined[b] > 8'd63) joined[b] = joined[b] - 8'(codes_per_ui);
    end
  end

  // Spans carry no reset. Start clears every length, and a start is read only while its length is
  // not zero, that is after the code that opened the span has written it.
  always_ff @(posedge clk)
    if (start) begin
      run_length <= '0;
      best_length <= '0;
      low_length <= '0;
      high_length <= '0;
    end else if (busy && phase == 4'(DWELL - 1))
      for (int b = 0; b < 8; b++) begin
        // this code's word is in failed and seen, the last cycle's word is left out
        run_start[b] <= span_start[b];
        run_length[b] <= pass[b] ? span_length[b] : 7'd0;
        if (span_closes[b]) begin
          if (span_at_edge[b]) begin
            if (span_start[b] == 6'd0) low_length[b] <= span_length[b];
            else begin
              high_length[b] <= span_length[b];
              high_start[b] <= span_start[b];
            end
          end else if (span_length[b] > best_length[b]) begin
            best_length[b] <= span_length[b];
            best_start[b] <= span_start[b];
          end
        end
      end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sweep_code <= '0;
      code <= '0;
      phase <= '0;
      busy <= 1'b0;
      done <= 1'b0;
      failed <= '0;
      seen <= '0;
      any_active <= '0;
      no_input <= '0;
      no_pass <= '0;
    end else if (start) begin
      sweep_code <= '0;
      phase <= '0;
      busy <= 1'b1;
      done <= 1'b0;
      failed <= '0;
      seen <= '0;
      any_active <= '0;
      no_input <= '0;
      no_pass <= '0;
    end else if (busy) begin
      // measure
      if (phase >= 4'(SETTLE))
        for (int b = 0; b < 8; b++) begin
          if (errors_even[b] != 0 || errors_odd[b] != 0) failed[b] <= 1'b1;
          if (active[b]) begin
            seen[b] <= 1'b1;
            any_active[b] <= 1'b1;
          end
        end

      if (phase == 4'(DWELL - 1)) begin
        phase <= '0;
        failed <= '0;
        seen <= '0;
        if (sweep_code == 6'd63) begin
          busy <= 1'b0;
          done <= 1'b1;
        end else sweep_code <= sweep_code + 6'd1;
      end else phase <= phase + 4'd1;
    end else if (done && phase == 0) begin
      // choose, one cycle after the sweep
      phase <= 4'd1;
      for (int b = 0; b < 8; b++) begin
        if (!any_active[b]) no_input[b] <= 1'b1;
        else if (best_length[b] != 0)
          code[b] <= best_start[b] + 6'((best_length[b] - 7'd1) >> 1);
        else if (low_length[b] == 7'd64)
          code[b] <= 6'd31;
        else if (low_length[b] != 0 && high_length[b] != 0 && codes_per_ui != 0)
          code[b] <= 6'(joined[b]);
        else if (low_length[b] != 0)
          code[b] <= 6'((low_length[b] - 7'd1) >> 1);
        else if (high_length[b] != 0)
          code[b] <= high_start[b] + 6'((high_length[b] - 7'd1) >> 1);
        else no_pass[b] <= 1'b1;
      end
    end

endmodule
