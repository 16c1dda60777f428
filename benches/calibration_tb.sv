`timescale 1ns/1ps

module calibration_tb;

  localparam real PERIOD = 1.0e3 / 8.192;
  localparam int CALIBRATION_CLOCKS = 7 * (64 + 8192);
  localparam int HOLD_CLOCKS = 256;
  localparam real COUNTING_ERROR = 0.18e-3;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       bitstream;
  logic [5:0] trim;
  logic       cal_short, done, saturated;

  real    offset1, noise_gain1, trim_lsb;
  real    offset, ideal, residual;
  integer nearest, code, clocks, errors;
  string  name;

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

  function automatic real magnitude(input real value);
    return value < 0 ? -value : value;
  endfunction

  task automatic fail(input string message);
    $display("miss %s: %s", name, message);
    errors++;
  endtask

  // offset and step of the case, from the parameter file
  task automatic read_params;
    string path, key;
    integer file, fields;
    reg [8*200-1:0] line;
    real value;
    offset1 = 1.0e9;
    noise_gain1 = 1.0e9;
    trim_lsb = 1.0e9;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "missing plusarg params");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    while (!$feof(file)) begin
      if ($fgets(line, file) == 0) break;
      fields = $sscanf(line, "%s = %f", key, value);
      if (fields == 2) begin
        if (key == "offset1") offset1 = value;
        if (key == "noise_gain1") noise_gain1 = value;
        if (key == "trim_lsb") trim_lsb = value;
      end
    end
    $fclose(file);
    if (offset1 == 1.0e9 || noise_gain1 == 1.0e9 || trim_lsb == 1.0e9)
      $fatal(1, "offset1, noise_gain1 or trim_lsb missing from %s", path);
  endtask

  initial begin
    errors = 0;
    if (!$value$plusargs("case=%s", name)) $fatal(1, "missing plusarg case");
    read_params;

    // expected code, where code 32 adds nothing and code k removes (k - 32) LSB
    offset = offset1 * noise_gain1;
    ideal = offset / trim_lsb + 32.0;
    nearest = $floor(ideal + 0.5);
    if (nearest < 0) nearest = 0;
    if (nearest > 63) nearest = 63;

    // reset asserted and released between edges
    #(0.2 * PERIOD) rst_n = 1'b0;
    #(3.1 * PERIOD) rst_n = 1'b1;

    clocks = 0;
    while (!done && clocks < CALIBRATION_CLOCKS + 16) begin
      @(posedge clk);
      clocks++;
      if (!done && cal_short !== 1'b1) fail("cal_short low before done");
    end
    if (done !== 1'b1) $fatal(1, "case %s: done never rose", name);
    if (clocks < CALIBRATION_CLOCKS || clocks > CALIBRATION_CLOCKS + 3)
      fail($sformatf("done after %0d clocks", clocks));

    // code held with the input released
    code = trim;
    repeat (HOLD_CLOCKS) begin
      @(posedge clk);
      if (trim !== code[5:0] || cal_short !== 1'b0 || done !== 1'b1) fail("outputs moved after done");
    end

    residual = offset - (code - 32.0) * trim_lsb;
    if (ideal >= -0.5 && ideal <= 63.5) begin
      if (residual > trim_lsb / 2 + COUNTING_ERROR || residual < -(trim_lsb / 2 + COUNTING_ERROR))
        fail($sformatf("residual %.4f mV", residual * 1e3));
      if (code - nearest > 1 || nearest - code > 1)
        fail($sformatf("code %0d against %0d", code, nearest));
    end else if (code != nearest) begin
      fail($sformatf("code %0d against %0d beyond the range", code, nearest));
    end
    if (saturated !== (code == 0 || code == 63))
      fail($sformatf("saturated %b with code %0d", saturated, code));

    $display("result %s offset_before_mv %.4f code %0d nearest %0d offset_after_mv %.4f saturated %b errors %0d",
             name, magnitude(offset) * 1e3, code, nearest, magnitude(residual) * 1e3, saturated, errors);
    $finish;
  end

endmodule
