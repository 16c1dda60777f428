`timescale 1ns/1ps

module calibration_reset_tb;

  localparam real PERIOD = 1.0e3 / 8.192;
  localparam int CALIBRATION_CLOCKS = 7 * (64 + 8192);

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       bitstream;
  logic [5:0] trim;
  logic       cal_short, done, saturated;

  logic   checking = 1'b0;
  integer unknowns = 0;
  integer errors = 0;
  integer edges = 0;

  kapmod_model model (
    .clk(clk), .trim(trim), .cal_short(cal_short),
    .xin($realtobits(0.0)), .ripple($realtobits(0.0)),
    .bitstream(bitstream)
  );

  calibration dut (
    .clk(clk), .rst_n(rst_n), .bitstream(bitstream),
    .trim(trim), .cal_short(cal_short), .done(done), .saturated(saturated)
  );

  always #(PERIOD / 2) clk = ~clk;

  // every output on both clock edges once the first reset is asserted
  always @(clk)
    if (checking) begin
      edges++;
      if (^{trim, cal_short, done, saturated} === 1'bx) begin
        if (unknowns < 10)
          $display("unknown output at %0t ns: trim %b cal_short %b done %b saturated %b",
                   $realtime, trim, cal_short, done, saturated);
        unknowns++;
      end
    end

  task automatic expect_reset_values(input string where);
    if (trim !== 6'd32 || cal_short !== 1'b1 || done !== 1'b0 || saturated !== 1'b0) begin
      $display("miss reset_values: %s, trim %b cal_short %b done %b saturated %b",
               where, trim, cal_short, done, saturated);
      errors++;
    end
  endtask

  task automatic run_to_done(input string where);
    integer clocks;
    clocks = 0;
    while (done !== 1'b1 && clocks < CALIBRATION_CLOCKS + 16) begin
      @(posedge clk);
      clocks++;
    end
    if (done !== 1'b1) begin
      $display("miss reset_done: done never rose %s", where);
      errors++;
    end
  endtask

  initial begin
    // registers start unknown, as at power-up, until reset is asserted
    #(0.2 * PERIOD) rst_n = 1'b0;
    checking = 1'b1;
    #1 expect_reset_values("at power-up reset");

    // release between edges
    #(4.3 * PERIOD) rst_n = 1'b1;
    repeat (3000) @(posedge clk);

    // short reset pulse in the middle of a counting step, off the clock edges
    #(0.3 * PERIOD) rst_n = 1'b0;
    #(0.2 * PERIOD) expect_reset_values("during a reset in a step");
    #(0.1 * PERIOD) rst_n = 1'b1;
    run_to_done("after the reset in a step");
    repeat (1000) @(posedge clk);

    // reset once calibrated, released on a falling edge
    @(negedge clk) rst_n = 1'b0;
    #(0.25 * PERIOD) expect_reset_values("during a reset after done");
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (500) @(posedge clk);
    if (done !== 1'b0 || cal_short !== 1'b1) begin
      $display("miss reset_restart: calibration did not restart");
      errors++;
    end
    run_to_done("after the reset once calibrated");
    repeat (1000) @(posedge clk);

    $display("result reset edges %0d unknowns %0d errors %0d", edges, unknowns, errors);
    $finish;
  end

endmodule
