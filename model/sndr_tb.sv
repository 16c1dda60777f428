`timescale 1ns/1ps

module sndr_tb;

  localparam real HALF_PERIOD = 61.03515625;
  localparam real TWO_PI = 6.283185307179586;

  reg clk = 0;
  reg [5:0] trim = 6'd32;
  reg cal_short = 0;
  reg [63:0] xin = 0;
  reg [63:0] ripple = 0;
  wire bitstream;

  kapmod_model dut (.clk(clk), .trim(trim), .cal_short(cal_short), .xin(xin), .ripple(ripple), .bitstream(bitstream));

  always #(HALF_PERIOD) clk = ~clk;

  integer clocks, settle, tone_cycles, ripple_cycles, file, states, clock, code, short;
  real dc, amplitude, ripple_amplitude;
  real y1_peak = 0, y2_peak = 0;
  integer clips1_before = 0, clips2_before = 0;
  string bits_path, states_path;

  // the phase is reduced to one period first, so long records keep their precision
  function automatic real tone(input integer index, input integer cycles, input real peak);
    return peak * $sin(TWO_PI * ((index * cycles) % clocks) / clocks);
  endfunction

  task automatic drive(input integer index);
    xin <= $realtobits(dc + tone(index, tone_cycles, amplitude));
    ripple <= $realtobits(tone(index, ripple_cycles, ripple_amplitude));
  endtask

  initial begin
    if (!$value$plusargs("clocks=%d", clocks)) $fatal(1, "sndr_tb: no +clocks=N");
    if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "sndr_tb: no +bits=PATH");
    if (!$value$plusargs("settle=%d", settle)) settle = 16;
    if (!$value$plusargs("dc=%f", dc)) dc = 0;
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0;
    if (!$value$plusargs("tone_cycles=%d", tone_cycles)) tone_cycles = 0;
    if (!$value$plusargs("ripple=%f", ripple_amplitude)) ripple_amplitude = 0;
    if (!$value$plusargs("ripple_cycles=%d", ripple_cycles)) ripple_cycles = 0;
    if ($value$plusargs("trim=%d", code)) trim = code;
    if ($value$plusargs("cal_short=%d", short)) cal_short = short;

    file = $fopen(bits_path, "w");
    if (file == 0) $fatal(1, "sndr_tb: cannot write %s", bits_path);
    states = 0;
    if ($value$plusargs("states=%s", states_path)) begin
      states = $fopen(states_path, "w");
      if (states == 0) $fatal(1, "sndr_tb: cannot write %s", states_path);
    end

    drive(0);
    for (clock = 0; clock < settle + clocks; clock++) begin
      if (clock == settle) begin
        clips1_before = dut.clips1;
        clips2_before = dut.clips2;
      end
      @(posedge clk);
      if (clock >= settle) $fwrite(file, "%0d\n", bitstream);
      drive(clock + 1);
    end

    $fclose(file);
    if (states != 0) $fclose(states);
    $display("y1_peak_v = %.6f", y1_peak);
    $display("y2_peak_v = %.6f", y2_peak);
    $display("clips1 = %0d", dut.clips1 - clips1_before);
    $display("clips2 = %0d", dut.clips2 - clips2_before);
    $finish;
  end

  // states are stable in phase 1; y1 of the phase 2 before and y2 of this phase 1
  always @(negedge clk) if (clock >= settle) begin
    #1 if (states != 0) $fwrite(states, "%.9e %.9e\n", dut.y1, dut.y2);
    if (dut.y1 > y1_peak) y1_peak = dut.y1;
    if (-dut.y1 > y1_peak) y1_peak = -dut.y1;
    if (dut.y2 > y2_peak) y2_peak = dut.y2;
    if (-dut.y2 > y2_peak) y2_peak = -dut.y2;
  end

endmodule
