kapmod whole modulator in transistors, dc input, fraction of ones over 256 clocks
.include ../cells/kapmod.spice

.param xin=0.3
.param tck=122.0703125n
.param tramp=1u
.param tclk0=1.5u
.param nsettle=16
.param ncount=256
.param tcount0={tclk0 + nsettle*tck + tck/4}
.param tstop={tclk0 + (nsettle + ncount)*tck + tck/2}

* supply ramp through the board and bond wire resistance
Vsupply vsrc 0 PWL(0 0 {tramp} {vdd})
Rsupply vsrc vdd 0.5

* reference, input and clock from the bench, each through its source impedance
Vrefp refp_s 0 0.5
Rrefp refp_s refp 20
Vrefn refn_s 0 0
Rrefn refn_s refn 20
Vinp inp_s 0 {0.25 + 0.25*xin}
Rinp inp_s inp 200
Vinn inn_s 0 {0.25 - 0.25*xin}
Rinn inn_s inn 200
Vclk clk_s 0 PULSE(0 {vdd} {tclk0} 0.5n 0.5n {tck/2 - 0.5n} {tck})
Rclk clk_s clk 100

* trim at mid-code 32, calibration short off
Vhigh high_s 0 PWL(0 0 {tramp} {vdd})
Rt5 high_s trim5 1k
Rt4 0 trim4 1k
Rt3 0 trim3 1k
Rt2 0 trim2 1k
Rt1 0 trim1 1k
Rt0 0 trim0 1k
Rcal 0 cal_short 1k

Xdut inp inn refp refn clk trim0 trim1 trim2 trim3 trim4 trim5 cal_short bitstream vdd 0 kapmod
Cload bitstream 0 50f  ; decimator input

.tran 0.2n {tstop} 0 2n
.csparam tck={tck}
.csparam tcount0={tcount0}
.csparam ncount={ncount}
.csparam tstop={tstop}
.csparam tclk0={tclk0}
.csparam nsettle={nsettle}
.csparam xin={xin}

.control
* a looser truncation error only, since looser Newton tolerances stop at clock edges
option trtol=25
save v(bitstream) v(vdd) v(vsrc) i(vsupply) i(vrefp) v(xdut.a1p) v(xdut.a1n) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
run
* a run that stops with a time step too small is run once more from the
* start at a tighter Newton tolerance; a second stop leaves the figures unprinted
let reached = time[length(time) - 1]
if reached lt tstop - 1n
  echo "the transient stopped at $&reached s, run again at reltol 5e-5"
  option reltol=5e-5
  tran 0.2n $&tstop 0 2n
end

* power from the supply and the reference over the counted clocks
let tend = tcount0 + ncount*tck
let supply_power = -v(vsrc)*i(vsupply)
let reference_power = -0.5*i(vrefp)
meas tran vdd_avg avg v(vdd) from=$&tcount0 to=$&tend
meas tran p_supply avg supply_power from=$&tcount0 to=$&tend
meas tran p_ref avg reference_power from=$&tcount0 to=$&tend
let power_mw = 1000*(p_supply + p_ref)

* summing-node and output common mode at the end of the last phase 2
let tlast2 = tstop - tck/2 - 1e-9
let sum_cm = 500*(v(xdut.a1p) + v(xdut.a1n))
let out1_cm = 500*(v(xdut.o1p) + v(xdut.o1n))
meas tran sum_cm_mv find sum_cm at=$&tlast2
meas tran out1_cm_mv find out1_cm at=$&tlast2

* bits read in the middle of phase 1, where the decision of the phase before is held
let count = length(time)
let threshold = vdd_avg/2
let ones = 0
let undecided_bits = 0
let clock = 0
while clock < ncount
  let instant = tcount0 + clock*tck
  let index = floor(mean(time lt instant)*count + 0.5)
  let bit = v(bitstream)[index]
  if bit gt threshold
    let ones = ones + 1
  end
  if abs(bit - threshold) lt 0.6*threshold
    let undecided_bits = undecided_bits + 1
  end
  let clock = clock + 1
end
let ones_fraction = ones/ncount

* a run that stopped early must not yield a fraction
let reached = time[count - 1]
if reached lt tend
  echo "ones_fraction not printed: the transient stopped at $&reached s"
else
  print power_mw ones_fraction undecided_bits
end

* both integrator outputs and the bits for the post script's check against the model
print tclk0 tck nsettle ncount xin
let y1 = v(xdut.o1p) - v(xdut.o1n)
let y2 = v(xdut.o2p) - v(xdut.o2n)
wrdata modulator_states.txt y1 y2 v(bitstream)
.endc
.end
