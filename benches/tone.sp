kapmod whole modulator in transistors at zero input with a 10 kHz tone on the supply
.include ../cells/kapmod.spice

.param tck=122.0703125n
.param tramp=1u
.param tclk0=1.5u
.param nsettle=32
.param ncount=820
.param ftone=10k
.param tcount0={tclk0 + nsettle*tck}
.param tstop={tclk0 + (nsettle + ncount)*tck + tck/2}

* The tone is 0.1 V, so the supply swings from 1.1 V to 1.3 V and keeps 20 mV
* from each end of its range for the 0.5 ohm drop and the switching edges. A
* smaller tone would sink its coupling further into the few uV that the time
* steps leave in every clock.
.param tone_v=0.1
Vsupply vramp 0 PWL(0 0 {tramp} {vdd})
Vtone vsrc vramp SIN(0 {tone_v} {ftone} {tclk0})
Rsupply vsrc vdd 0.5

* reference, shorted input at the common mode, clock
Vrefp refp_s 0 0.5
Rrefp refp_s refp 20
Vrefn refn_s 0 0
Rrefn refn_s refn 20
Vinp inp_s 0 0.25
Rinp inp_s inp 200
Vinn inn_s 0 0.25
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
.csparam tclk0={tclk0}
.csparam tcount0={tcount0}
.csparam nsettle={nsettle}
.csparam ncount={ncount}
.csparam tstop={tstop}
.csparam ftone={ftone}
.csparam tone_v={tone_v}

.control
set num_threads=1
* a looser truncation error only, since looser Newton tolerances stop at clock edges
option trtol=25
save v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(vdd) v(clk) v(bitstream)
run

* supply over the counted clocks
let tend = tcount0 + ncount*tck
meas tran vdd_avg avg v(vdd) from=$&tcount0 to=$&tend
meas tran vdd_min min v(vdd) from=$&tcount0 to=$&tend
meas tran vdd_max max v(vdd) from=$&tcount0 to=$&tend
meas tran vdd_at_clock find v(vdd) at=$&tclk0

* a run that stopped early prints no end time, and the post script then fails
let count = length(time)
let reached = time[count - 1]
if reached lt tend
  echo "tone_end not printed: the transient stopped at $&reached s"
else
  let tone_end = reached
  print tone_end
end
print tclk0 tck nsettle ncount ftone tone_v
wrdata tone_states.txt v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(vdd) v(clk) v(bitstream)
.endc
.end
