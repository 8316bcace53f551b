// Register block of a die, read and written over the sideband by die ID. A read's data is captured
// when its command is decoded, two bits before the reply starts.
module regs (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [3:0]       chip_id,
  input  logic [1:0]       coil_id,
  // sideband writes to this die, and the reply's address
  input  logic             write_valid,
  input  logic [7:0]       write_address,
  input  logic [15:0]      write_data,
  input  logic             capture,
  input  logic [7:0]       read_address,
  output logic [15:0]      read_data,
  // loads from training
  input  logic             load_write_codes,
  input  logic             load_read_codes,
  input  logic             load_fine_codes,
  input  logic [7:0][5:0]  found_codes,
  // read-only fields
  input  logic [15:0]      flags,
  input  logic [3:0]       temperature,
  input  logic [3:0]       recorded_temperature,
  input  logic [6:0]       codes_per_ui,
  input  logic [1:0]       tau_tap,
  input  logic [3:0]       strobe_trim,
  input  logic [7:0][15:0] trims_even_odd,
  input  logic [7:0][15:0] error_count,
  input  logic [7:0]       locked,
  input  logic [7:0]       msb_first,
  input  logic [15:0]      write_cycles,
  input  logic [15:0]      read_cycles,
  input  logic [3:0]       selected,
  input  logic             read,
  input  logic             guard,
  input  logic             sleep,
  input  logic [8:0][15:0] die_status,
  input  logic [8:0]       silent,
  // settings
  output logic [7:0][5:0]  write_codes,
  output logic [7:0][5:0]  read_codes,
  output logic [6:0]       tap1_bound,
  output logic [6:0]       tap2_bound,
  output logic [6:0]       tap3_bound,
  output logic [6:0]       default_codes,
  output logic [3:0]       temperature_step,
  output logic             clear_errors
);

  logic [15:0] selected_data;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) read_data <= '0;
    else if (capture) read_data <= selected_data;

  always_comb begin
    selected_data = '0;
    casez (read_address)
      8'h00: selected_data = {6'd0, coil_id, 4'd0, chip_id};
      8'h01: selected_data = flags;
      8'h02: selected_data = {4'd0, temperature_step, recorded_temperature, temperature};
      8'h03: selected_data = {strobe_trim, 2'd0, tau_tap, 1'b0, codes_per_ui};
      8'h04: selected_data = {1'b0, tap2_bound, 1'b0, tap1_bound};
      8'h05: selected_data = {1'b0, default_codes, 1'b0, tap3_bound};
      8'h06: selected_data = {12'd0, temperature_step};
      8'h07: selected_data = {8'd0, selected, guard, sleep, read, 1'b0};
      8'h08: selected_data = write_cycles;
      8'h09: selected_data = read_cycles;
      8'h0A: selected_data = {msb_first, locked};
      8'b0001_0???: selected_data = {10'd0, write_codes[read_address[2:0]]};
      8'b0001_1???: selected_data = {10'd0, read_codes[read_address[2:0]]};
      8'b0010_0???: selected_data = trims_even_odd[read_address[2:0]];
      8'b0011_0???: selected_data = error_count[read_address[2:0]];
      8'h40, 8'h41, 8'h42, 8'h43, 8'h44, 8'h45, 8'h46, 8'h47, 8'h48:
        selected_data = die_status[read_address[3:0]];
      8'h4F: selected_data = {7'd0, silent};
      default: selected_data = '0;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      write_codes <= {8{6'd32}};
      read_codes <= {8{6'd32}};
      // Tap 3 starts above the highest typical reading, which the clock's duty lifts by up to
      // four codes, and a line with a single change reaches it through the default.
      tap1_bound <= 7'd35;
      tap2_bound <= 7'd37;
      tap3_bound <= 7'd44;
      default_codes <= 7'd44;
      temperature_step <= 4'd2;
      clear_errors <= 1'b0;
    end else begin
      clear_errors <= 1'b0;
      if (load_write_codes) begin
        write_codes <= found_codes;
        read_codes <= found_codes;
      end
      if (load_read_codes) read_codes <= found_codes;
      if (load_fine_codes) write_codes <= found_codes;
      if (write_valid)
        casez (write_address)
          8'h04: begin
            tap1_bound <= write_data[6:0];
            tap2_bound <= write_data[14:8];
          end
          8'h05: begin
            tap3_bound <= write_data[6:0];
            default_codes <= write_data[14:8];
          end
          8'h06: temperature_step <= write_data[3:0];
          8'b0001_0???: write_codes[write_address[2:0]] <= write_data[5:0];
          8'b0001_1???: read_codes[write_address[2:0]] <= write_data[5:0];
          8'b0011_0???: clear_errors <= 1'b1;
          default: ;
        endcase
    end

endmodule
