// Offset calibration of the sixteen samplers of a die (even and odd of eight bits) at once, with the
// front end muted. Each sampler's output is read at both ends of the trim range first: equal outputs
// mean an offset beyond the range, and a sampler that reads high at the low end has its trim the other
// way round, so its output is taken inverted. Six halvings then find the lowest trim that reads high.
module offset_cal #(
  parameter int SAMPLERS = 16,
  parameter int SETTLE = 2,
  parameter int SAMPLES = 5
) (
  input  logic                    clk,
  input  logic                    rst_n,
  input  logic                    start,
  input  logic [SAMPLERS-1:0]     sampler,
  output logic [SAMPLERS*6-1:0]   trim,
  output logic                    mute,
  output logic                    busy,
  output logic                    done,
  output logic [SAMPLERS-1:0]     out_of_range
);

  localparam int STEPS = 8;
  localparam int DWELL = SETTLE + SAMPLES;

  logic [3:0] step;
  logic [3:0] phase;
  logic [SAMPLERS-1:0][2:0] ones;
  logic [SAMPLERS-1:0][6:0] low, high, value;
  logic [SAMPLERS-1:0] at_low_end, inverted, reading;

  // Values -32 to 31 walk the 64 codes in order of trip point, both zeros included: a negative
  // value sets the sign bit and takes its magnitude as -1 - v, so -1 is the code just above 0.
  function automatic logic [5:0] trim_code(input logic [6:0] v);
    trim_code = {v[6], v[4:0] ^ {5{v[6]}}};
  endfunction

  // value under test, and the majority of the samples with the last one included
  always_comb
    for (int s = 0; s < SAMPLERS; s++) begin
      if (!busy) value[s] = high[s];
      else if (step == 0) value[s] = -7'sd32;
      else if (step == 1) value[s] = 7'sd31;
      else value[s] = 7'(($signed(low[s]) + $signed(high[s])) >>> 1);
      trim[s*6 +: 6] = trim_code(value[s]);
      reading[s] = (4'(ones[s]) + 4'(sampler[s])) * 2 > 4'(SAMPLES);
    end

  assign mute = busy;

  // Readings carry no reset. Start clears the sample counts, and the reading at the low end is
  // written in the first step and read in the second.
  always_ff @(posedge clk)
    if (start) ones <= '0;
    else if (busy) begin
      for (int s = 0; s < SAMPLERS; s++)
        if (phase >= 4'(SETTLE)) ones[s] <= ones[s] + 3'(sampler[s]);

      if (phase == 4'(DWELL - 1))
        for (int s = 0; s < SAMPLERS; s++) begin
          ones[s] <= '0;
          if (step == 0) at_low_end[s] <= reading[s];
        end
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step <= '0;
      phase <= '0;
      busy <= 1'b0;
      done <= 1'b0;
      low <= '0;
      high <= '0;
      inverted <= '0;
      out_of_range <= '0;
    end else if (start) begin
      step <= '0;
      phase <= '0;
      busy <= 1'b1;
      done <= 1'b0;
      low <= '0;
      high <= '0;
      out_of_range <= '0;
    end else if (busy) begin
      if (phase == 4'(DWELL - 1)) begin
        phase <= '0;
        step <= step + 4'd1;
        for (int s = 0; s < SAMPLERS; s++) begin
          if (step == 1) begin
            low[s] <= -7'sd32;
            high[s] <= 7'sd31;
            inverted[s] <= at_low_end[s];
            if (at_low_end[s] == reading[s]) begin
              out_of_range[s] <= 1'b1;
              high[s] <= reading[s] ? -7'sd32 : 7'sd31;
            end
          end else if (step != 0 && !out_of_range[s]) begin
            if (reading[s] != inverted[s]) high[s] <= value[s];
            else low[s] <= value[s];
          end
        end
        if (step == 4'(STEPS - 1)) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end else phase <= phase + 4'd1;
    end

endmodule
