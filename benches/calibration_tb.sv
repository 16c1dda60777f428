`timescale 1ns/1ps

module calibration_tb;

  localparam real PERIOD = 1.0e3 / 8.192;
  localparam int CALIBRATION_CLOCKS = 7 * (64 + 8192);
  localparam int SETTLE_CLOCKS = 1024;
  localparam int COUNT_CLOCKS = 65536;
  localparam real COUNTING_ERROR = 0.18e-3;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       bitstream;
  logic [5:0] trim;
  logic       cal_short, done, saturated;

  real    offset1, noise_gain1, trim_lsb, vref, gain1, fb1;
  real    offset, ideal, residual, formula;
  integer nearest, code, clocks, ones, moved, errors;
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

  // parameters of the case
  task automatic read_params;
    string path, key;
    integer file, fields;
    reg [8*200-1:0] line;
    real value;
    bit [5:0] given;
    given = '0;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "missing plusarg params");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    while (!$feof(file)) begin
      if ($fgets(line, file) == 0) break;
      fields = $sscanf(line, "%s = %f", key, value);
      if (fields == 2) begin
        if (key == "offset1") begin offset1 = value; given[0] = 1'b1; end
        if (key == "noise_gain1") begin noise_gain1 = value; given[1] = 1'b1; end
        if (key == "trim_lsb") begin trim_lsb = value; given[2] = 1'b1; end
        if (key == "vref") begin vref = value; given[3] = 1'b1; end
        if (key == "gain1") begin gain1 = value; given[4] = 1'b1; end
        if (key == "fb1") begin fb1 = value; given[5] = 1'b1; end
      end
    end
    $fclose(file);
    if (!given[0]) $fatal(1, "offset1 missing from %s", path);
    if (!given[1]) $fatal(1, "noise_gain1 missing from %s", path);
    if (!given[2]) $fatal(1, "trim_lsb missing from %s", path);
    if (!given[3]) $fatal(1, "vref missing from %s", path);
    if (!given[4]) $fatal(1, "gain1 missing from %s", path);
    if (!given[5]) $fatal(1, "fb1 missing from %s", path);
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

    // code held with the input released, then the bitstream counted
    code = trim;
    ones = 0;
    moved = 0;
    for (int clock = 0; clock < SETTLE_CLOCKS + COUNT_CLOCKS; clock++) begin
      @(posedge clk);
      if (trim !== code[5:0] || cal_short !== 1'b0 || done !== 1'b1) moved++;
      if (clock >= SETTLE_CLOCKS && bitstream) ones++;
    end
    if (moved) fail($sformatf("outputs moved after done on %0d clocks", moved));

    // read the residual from the bitstream, because offset2 and the comparator offset
    // reach the input through leak1 and leak2 and the formula leaves them out
    residual = fb1 * vref * (2.0 * ones / COUNT_CLOCKS - 1.0) / gain1;
    formula = offset - (code - 32.0) * trim_lsb;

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

    $display("result %s offset_before_mv %.4f code %0d nearest %0d offset_after_mv %.4f formula_after_mv %.4f saturated %b errors %0d",
             name, magnitude(offset) * 1e3, code, nearest, magnitude(residual) * 1e3, magnitude(formula) * 1e3,
             saturated, errors);
    $finish;
  end

endmodule
