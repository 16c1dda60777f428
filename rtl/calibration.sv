`timescale 1ns/1ps

module calibration (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       bitstream,
  output logic [5:0] trim,
  output logic       cal_short,
  output logic       done,
  output logic       saturated
);

  localparam int SETTLE_CLOCKS = 64;
  localparam int COUNT_CLOCKS = 8192;
  localparam int STEP_CLOCKS = SETTLE_CLOCKS + COUNT_CLOCKS;
  localparam int HALF_COUNT = COUNT_CLOCKS / 2;
  localparam int ROUND_STEP = 6;

  logic        reset_meta, reset_sync_n;
  logic [13:0] clock_count;
  logic [13:0] ones;
  logic [2:0]  step;
  logic [5:0]  code;
  logic [12:0] last_error;
  logic        last_kept;

  logic        step_end;
  logic [13:0] final_ones;
  logic        keep;
  logic [12:0] error;
  logic [5:0]  trial_bit;
  logic [5:0]  decided;
  logic [5:0]  rounded;

  // reset release synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_sync_n <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_sync_n <= reset_meta;
    end

  // step decision
  assign step_end = clock_count == 14'(STEP_CLOCKS - 1);
  assign final_ones = ones + 14'(bitstream);
  assign keep = final_ones > 14'(HALF_COUNT);
  assign error = keep ? 13'(final_ones - 14'(HALF_COUNT)) : 13'(14'(HALF_COUNT) - final_ones);
  assign trial_bit = 6'b100000 >> step;
  assign decided = keep ? trim : trim & ~trial_bit;

  // rounding keeps the upper code only when its count is strictly nearer half
  always_comb
    if (last_kept)
      rounded = (code != 6'd63 && error < last_error) ? trim : code;
    else
      rounded = (last_error < error) ? code + 6'd1 : code;

  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      clock_count <= '0;
      ones <= '0;
      step <= '0;
      code <= '0;
      last_error <= '0;
      last_kept <= 1'b0;
      trim <= 6'b100000;
      cal_short <= 1'b1;
      done <= 1'b0;
      saturated <= 1'b0;
    end else if (!done) begin
      if (!step_end) begin
        clock_count <= clock_count + 14'd1;
        if (clock_count >= 14'(SETTLE_CLOCKS))
          ones <= final_ones;
      end else begin
        clock_count <= '0;
        ones <= '0;
        step <= step + 3'd1;

        if (step == 3'(ROUND_STEP)) begin
          trim <= rounded;
          cal_short <= 1'b0;
          done <= 1'b1;
          saturated <= rounded == 6'd0 || rounded == 6'd63;
        end else begin
          code <= decided;
          last_error <= error;
          last_kept <= keep;

          // after the last search step, measure the neighbour it left out
          if (step == 3'(ROUND_STEP - 1))
            trim <= keep ? (decided == 6'd63 ? decided : decided + 6'd1) : decided;
          else
            trim <= decided | (trial_bit >> 1);
        end
      end
    end

endmodule
