// Per-bit deskew. In the die's slot all eight lines sweep the 64 codes together on the quiet eye,
// and in the fine pass each bit tries the codes within FINE_REACH of its own code with the aggressor
// live. At each code the checkers relock, and a bit passes only after MEASURE_WORDS locked words
// without an error. Each bit takes the centre of its widest passing span, a span cut by code 0 or 63
// counting only its passing codes, because the copies one UI apart differ by the strobe's error.
module deskew #(
  parameter int SETTLE = 2,
  parameter int MEASURE = 14,
  parameter int MEASURE_WORDS = 8,
  parameter int FINE_REACH = 4
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,
  input  logic             fine_start,
  input  logic [7:0][5:0]  base_codes,
  input  logic [7:0][4:0]  errors_even,
  input  logic [7:0][4:0]  errors_odd,
  input  logic [7:0]       checked,
  input  logic [7:0]       active,
  output logic             relock,
  output logic [7:0][5:0]  sweep_codes,
  output logic [7:0][5:0]  code,
  output logic             busy,
  output logic             done,
  output logic [7:0]       no_input,
  output logic [7:0]       no_pass
);

  localparam int DWELL = SETTLE + MEASURE;
  localparam logic [5:0] FINE_LAST = 6'(2 * FINE_REACH);

  logic [4:0] phase;
  logic fine;
  logic [5:0] step, last_step;
  logic [7:0] failed, in_range;
  logic [7:0][3:0] words;
  logic [7:0] any_active;
  logic [7:0][5:0] run_start, best_start;
  logic [7:0][6:0] run_length, best_length;
  logic [7:0] pass;
  logic [7:0][5:0] span_start;
  logic [7:0][6:0] span_length;
  logic [7:0] span_closes;
  logic [7:0][6:0] fine_code;

  assign last_step = fine ? FINE_LAST : 6'd63;
  assign relock = busy && phase < 5'(SETTLE);

  // codes on the lines; a fine step beyond either end of the line fails
  always_comb
    for (int b = 0; b < 8; b++) begin
      fine_code[b] = 7'(base_codes[b]) + 7'(step) - 7'(FINE_REACH);
      in_range[b] = !fine || (fine_code[b] < 7'd64);
      sweep_codes[b] = fine ? (in_range[b] ? 6'(fine_code[b]) : base_codes[b]) : step;
    end

  // span that closes at this step
  always_comb
    for (int b = 0; b < 8; b++) begin
      pass[b] = !failed[b] && words[b] >= 4'(MEASURE_WORDS) && in_range[b];
      span_start[b] = (pass[b] && run_length[b] == 0) ? step : run_start[b];
      span_length[b] = run_length[b] + 7'(pass[b]);
      span_closes[b] = span_length[b] != 0 && (!pass[b] || step == last_step);
    end

  // Spans carry no reset. Either start clears every length, and a start is read only while its
  // length is not zero, that is after the step that opened the span has written it.
  always_ff @(posedge clk)
    if (start || fine_start) begin
      run_length <= '0;
      best_length <= '0;
    end else if (busy && phase == 5'(DWELL - 1))
      for (int b = 0; b < 8; b++) begin
        run_start[b] <= span_start[b];
        run_length[b] <= pass[b] ? span_length[b] : 7'd0;
        if (span_closes[b] && span_length[b] > best_length[b]) begin
          best_length[b] <= span_length[b];
          best_start[b] <= span_start[b];
        end
      end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step <= '0;
      fine <= 1'b0;
      code <= '0;
      phase <= '0;
      busy <= 1'b0;
      done <= 1'b0;
      failed <= '0;
      words <= '0;
      any_active <= '0;
      no_input <= '0;
      no_pass <= '0;
    end else if (start || fine_start) begin
      step <= '0;
      fine <= fine_start;
      phase <= '0;
      busy <= 1'b1;
      done <= 1'b0;
      failed <= '0;
      words <= '0;
      any_active <= '0;
      no_input <= '0;
      no_pass <= '0;
    end else if (busy) begin
      // The first phase shows the last word of the step before. Only words checked while locked
      // count, and a relock clears the lock at every step.
      if (phase != 0)
        for (int b = 0; b < 8; b++) begin
          if (checked[b]) begin
            if (errors_even[b] != 0 || errors_odd[b] != 0) failed[b] <= 1'b1;
            if (words[b] != 4'hF) words[b] <= words[b] + 4'd1;
          end
          if (active[b]) any_active[b] <= 1'b1;
        end

      if (phase == 5'(DWELL - 1)) begin
        phase <= '0;
        failed <= '0;
        words <= '0;
        if (step == last_step) begin
          busy <= 1'b0;
          done <= 1'b1;
        end else step <= step + 6'd1;
      end else phase <= phase + 5'd1;
    end else if (done && phase == 0) begin
      // Choose, one cycle after the sweep. The fine pass raises no flag and keeps the code of a
      // bit without a passing code.
      phase <= 5'd1;
      for (int b = 0; b < 8; b++) begin
        if (fine) begin
          if (best_length[b] != 0)
            code[b] <= 6'(fine_code_at(base_codes[b], best_start[b], best_length[b]));
          else code[b] <= base_codes[b];
        end else if (!any_active[b]) no_input[b] <= 1'b1;
        else if (best_length[b] != 0)
          code[b] <= best_start[b] + 6'((best_length[b] - 7'd1) >> 1);
        else no_pass[b] <= 1'b1;
      end
    end

  function automatic logic [6:0] fine_code_at(input logic [5:0] base, input logic [5:0] first,
                                              input logic [6:0] length);
    return 7'(base) + 7'(first) + 7'((length - 7'd1) >> 1) - 7'(FINE_REACH);
  endfunction

endmodule
