`timescale 1ns/1ps

module kapmod_model (
  input  wire        clk,        // master clock, 8.192 MHz; phase 1 while high
  input  wire [5:0]  trim,       // trim code, offset binary
  input  wire        cal_short,  // high shorts the input (the input is then 0 V differential)
  input  wire [63:0] xin,        // $realtobits of the differential input, volts (full scale +-0.5 V)
  input  wire [63:0] ripple,     // $realtobits of the supply's deviation from its nominal value, volts
  output reg         bitstream   // 1 = positive, changes on the falling clk edge after each decision
);

  localparam int COUNT = 30;

  real values [COUNT];
  bit given [COUNT];

  real vref, gain1, fb1, leak1, slew1, range1;
  real loss1_pos, loss1_neg, carry1_pos, carry1_neg, loss1_power;
  real inter2, fb2, leak2, slew2, range2;
  real loss2_pos, loss2_neg, carry2_pos, carry2_neg, loss2_power;
  real offset1, noise_gain1, offset2, offset2_gain, offset_comparator, trim_lsb;
  real k_int, k_dir, noise_rms;

  // integrator states, differential volts at the op-amp outputs
  real y1, y2;
  real y1_ideal, y2_ideal;

  // clocks at which an integrator's unclipped value lay beyond its range
  integer clips1, clips2;
  real y1_seen;
  real x, supply;
  bit decision, dac1, sampled;
  integer seed;

  function automatic string name_of(input int index);
    case (index)
      0: return "vref";
      1: return "gain1";
      2: return "fb1";
      3: return "leak1";
      4: return "slew1";
      5: return "range1";
      6: return "loss1_pos";
      7: return "loss1_neg";
      8: return "carry1_pos";
      9: return "carry1_neg";
      10: return "loss1_power";
      11: return "inter2";
      12: return "fb2";
      13: return "leak2";
      14: return "slew2";
      15: return "range2";
      16: return "loss2_pos";
      17: return "loss2_neg";
      18: return "carry2_pos";
      19: return "carry2_neg";
      20: return "loss2_power";
      21: return "offset1";
      22: return "noise_gain1";
      23: return "offset2";
      24: return "offset2_gain";
      25: return "offset_comparator";
      26: return "trim_lsb";
      27: return "k_int";
      28: return "k_dir";
      29: return "noise_rms";
      default: return "";
    endcase
  endfunction

  function automatic real value_of(input string name);
    for (int index = 0; index < COUNT; index++)
      if (name_of(index) == name) return values[index];
    $fatal(1, "kapmod_model: no parameter %s", name);
  endfunction

  function automatic real level(input bit bit_value);
    return bit_value ? 1.0 : -1.0;
  endfunction

  function automatic real clip(input real value, input real limit);
    if (value > limit) return limit;
    if (value < -limit) return -limit;
    return value;
  endfunction

  // loss at a level, held at its value at the range beyond it; positive shrinks a positive level
  function automatic real loss(input real level, input real positive, input real negative,
                               input real power, input real range);
    real share;
    share = (level < 0 ? -level : level) / range;
    if (share > 1.0) share = 1.0;
    share = share ** power;
    return level > 0 ? positive * share : -negative * share;
  endfunction

  // y[n] = y[n-1] + (leak - 1) y[n-1] + increment + coupled + carry(y[n-1]) - loss(y[n]),
  // slew-limited and before clipping at its range. The loss is far below the
  // level, so a few passes of y[n] through it settle the equation.
  function automatic real integrate(input real state, input real increment, input real coupled,
                                    input real leak, input real slew, input real range, input real power,
                                    input real loss_pos, input real loss_neg,
                                    input real carry_pos, input real carry_neg);
    real change, level;
    change = (leak - 1.0) * state + increment + coupled + loss(state, carry_pos, carry_neg, power, range);
    level = state + clip(change, slew);
    repeat (4)
      level = state + clip(change - loss(level, loss_pos, loss_neg, power, range), slew);
    return level;
  endfunction

  task automatic read_parameters(input string path);
    integer file, length, index;
    integer found;
    string line, name;
    real value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "kapmod_model: cannot open %s", path);
    while (!$feof(file)) begin
      length = $fgets(line, file);
      found = length > 0 ? $sscanf(line, "%s = %f", name, value) : 0;
      if (found > 0)
        for (index = 0; index < COUNT; index++)
          if (name_of(index) == name) begin
            if (found != 2) $fatal(1, "kapmod_model: no value for %s in %s", name, path);
            if (given[index]) $fatal(1, "kapmod_model: parameter %s given twice in %s", name, path);
            values[index] = value;
            given[index] = 1;
          end
    end
    $fclose(file);

    for (index = 0; index < COUNT; index++)
      if (!given[index]) $fatal(1, "kapmod_model: parameter %s missing from %s", name_of(index), path);
  endtask

  initial begin
    string path;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "kapmod_model: no +params=PATH");
    read_parameters(path);

    vref = value_of("vref");
    gain1 = value_of("gain1");
    fb1 = value_of("fb1");
    leak1 = value_of("leak1");
    slew1 = value_of("slew1");
    range1 = value_of("range1");
    loss1_pos = value_of("loss1_pos");
    loss1_neg = value_of("loss1_neg");
    carry1_pos = value_of("carry1_pos");
    carry1_neg = value_of("carry1_neg");
    loss1_power = value_of("loss1_power");
    inter2 = value_of("inter2");
    fb2 = value_of("fb2");
    leak2 = value_of("leak2");
    slew2 = value_of("slew2");
    range2 = value_of("range2");
    loss2_pos = value_of("loss2_pos");
    loss2_neg = value_of("loss2_neg");
    carry2_pos = value_of("carry2_pos");
    carry2_neg = value_of("carry2_neg");
    loss2_power = value_of("loss2_power");
    offset1 = value_of("offset1");
    noise_gain1 = value_of("noise_gain1");
    offset2 = value_of("offset2");
    offset2_gain = value_of("offset2_gain");
    offset_comparator = value_of("offset_comparator");
    trim_lsb = value_of("trim_lsb");
    k_int = value_of("k_int");
    k_dir = value_of("k_dir");
    noise_rms = value_of("noise_rms");

    if (noise_rms < 0) $fatal(1, "kapmod_model: noise_rms is negative");
    if (noise_rms != 0 && !$value$plusargs("seed=%d", seed))
      $fatal(1, "kapmod_model: noise_rms is not 0, so +seed=N is needed");

    y1 = 0;
    y2 = 0;
    y1_ideal = 0;
    y2_ideal = 0;
    clips1 = 0;
    clips2 = 0;
    y1_seen = 0;
    x = 0;
    supply = 0;
    decision = 0;
    dac1 = 0;
    sampled = 0;

    // a defined level before the first decision, so that logic around the model starts without X
    bitstream = 0;
  end

  // When opamp2 integrates, Cfb2 holds the latest decision. By the time opamp1 integrates a newer
  // one has been made, and Cfb1 still holds the earlier one (dac1). This gives NTF = (1 - z^-1)^2.

  // end of phase 1
  always @(negedge clk) begin
    // opamp2's offset reaches the increment through offset2_gain, as measured
    y2_ideal = integrate(y2, inter2 * y1_seen - fb2 * vref * level(decision) + offset2_gain * offset2, 0.0,
                         leak2, slew2, range2, loss2_power, loss2_pos, loss2_neg, carry2_pos, carry2_neg);
    if (y2_ideal > range2 || y2_ideal < -range2) clips2++;
    y2 = clip(y2_ideal, range2);
    dac1 = decision;
    decision = y2 + offset_comparator > 0;
    bitstream <= decision;

    // code 32 adds nothing and code k adds -(k - 32) steps, as in the trimdac
    x = (cal_short ? 0.0 : $bitstoreal(xin)) + noise_gain1 * offset1 - (trim - 32.0) * trim_lsb;
    if (noise_rms != 0)
      x = x + noise_rms * $dist_normal(seed, 0, 1000000) / 1.0e6;
    supply = $bitstoreal(ripple);
    sampled = 1;
  end

  // end of phase 2
  always @(posedge clk) begin
    if (sampled) begin
      y1_ideal = integrate(y1, gain1 * x - fb1 * vref * level(dac1), k_int * supply,
                           leak1, slew1, range1, loss1_power, loss1_pos, loss1_neg, carry1_pos, carry1_neg);
      if (y1_ideal > range1 || y1_ideal < -range1) clips1++;
      y1 = clip(y1_ideal, range1);
    end
    y1_seen = y1 + k_dir * supply;
  end

endmodule
