kapmod characterisation, both integrators with forced dac bits and known inputs
.include corner.sp
.include ../../cells/clockgen.spice
.include ../../cells/bias.spice
.include ../../cells/sc1.spice
.include ../../cells/trimdac.spice
.include ../../cells/sc2.spice
.include ../../cells/opamp2.spice

.param tck=122.0703125n
.param tramp=1u
.param tclk0={8*tck + 1n}
.param txin={-tck/2 + 8n}
.param td2=8n
.param ttone={tclk0 + 4*tck}
.param tstep_end={tclk0 + 16*tck}
.param tend={tclk0 + 29*tck}
.param step_v=0.11
.param step=0
.param probe_v=2m
.param tmax=2n
.csparam tgrid={tck/4}
.csparam tend={tend}
.csparam tstep_end={tstep_end}
.csparam tmax={tmax}

* supply, with the same 110 mV step over eight clocks as the psrr bench
.param step_sign={vdd > 1.25 ? -1 : 1}
Vsupply vramp 0 PWL(0 0 {tramp} {vdd})
Vstep vsrc vramp PWL(0 0 {ttone} 0 {ttone + 8*tck} {step_sign*step_v*step})
Rsupply vsrc vdd 0.5

* reference, cal_short low
Vrefp refp_s 0 0.5
Rrefp refp_s refp 20
Vrefn refn_s 0 0
Rrefn refn_s refn 20
Rcal 0 cal_short 1k

* clock, phase 1 of clock 24 and its phase 2 each held one period longer, so
* that both integrators show their final values after the largest steps
.param thigh={tclk0 + 24.25*tck}
.param tlow={tclk0 + 25.75*tck}
Vclkp clkp 0 PULSE(0 {vdd} {tclk0} 0.5n 0.5n {tck/2 - 0.5n} {tck})
Bclk clk_s 0 V = (time > {thigh} && time < {thigh + tck}) ? {vdd} :
+ ((time > {tlow} && time < {tlow + tck}) ? 0 : v(clkp))
Rclk clk_s clk 100

* differential input in volts for each clock, changed in the phase 2 before.
* Clocks 0 to 15 repeat the psrr bench's bits 1, 0, 0, 1 with the input at
* zero, and the supply step run covers those alone. Clocks 16 to 23 vary the
* input against the bits for the fit, and clock 24 takes the largest steps.
Vx xlevel 0 PWL(
+ 0 0
+ {tclk0 + 16*tck + txin} 0 {tclk0 + 16*tck + txin + 1n} 0.2
+ {tclk0 + 17*tck + txin} 0.2 {tclk0 + 17*tck + txin + 1n} -0.2
+ {tclk0 + 18*tck + txin} -0.2 {tclk0 + 18*tck + txin + 1n} 0.4
+ {tclk0 + 19*tck + txin} 0.4 {tclk0 + 19*tck + txin + 1n} 0
+ {tclk0 + 20*tck + txin} 0 {tclk0 + 20*tck + txin + 1n} -0.4
+ {tclk0 + 21*tck + txin} -0.4 {tclk0 + 21*tck + txin + 1n} 0.1
+ {tclk0 + 22*tck + txin} 0.1 {tclk0 + 22*tck + txin + 1n} -0.3
+ {tclk0 + 23*tck + txin} -0.3 {tclk0 + 23*tck + txin + 1n} 0.3
+ {tclk0 + 24*tck + txin} 0.3 {tclk0 + 24*tck + txin + 1n} 0.4
+ {tclk0 + 27*tck + txin} 0.4 {tclk0 + 27*tck + txin + 1n} 0
+ )
Binp inp_s 0 V = 0.25 + v(xlevel)/2
Binn inn_s 0 V = 0.25 - v(xlevel)/2
Rinp inp_s inp 200
Rinn inn_s inn 200

* dac bits, d1 in phase 1 and d2 in phase 2 of each clock
Vd1 d1level 0 PWL(
+ 0 1
+ {tclk0 + 1*tck + txin} 1 {tclk0 + 1*tck + txin + 1n} 0
+ {tclk0 + 3*tck + txin} 0 {tclk0 + 3*tck + txin + 1n} 1
+ {tclk0 + 5*tck + txin} 1 {tclk0 + 5*tck + txin + 1n} 0
+ {tclk0 + 7*tck + txin} 0 {tclk0 + 7*tck + txin + 1n} 1
+ {tclk0 + 9*tck + txin} 1 {tclk0 + 9*tck + txin + 1n} 0
+ {tclk0 + 11*tck + txin} 0 {tclk0 + 11*tck + txin + 1n} 1
+ {tclk0 + 13*tck + txin} 1 {tclk0 + 13*tck + txin + 1n} 0
+ {tclk0 + 15*tck + txin} 0 {tclk0 + 15*tck + txin + 1n} 1
+ {tclk0 + 18*tck + txin} 1 {tclk0 + 18*tck + txin + 1n} 0
+ {tclk0 + 19*tck + txin} 0 {tclk0 + 19*tck + txin + 1n} 1
+ {tclk0 + 20*tck + txin} 1 {tclk0 + 20*tck + txin + 1n} 0
+ {tclk0 + 21*tck + txin} 0 {tclk0 + 21*tck + txin + 1n} 1
+ {tclk0 + 22*tck + txin} 1 {tclk0 + 22*tck + txin + 1n} 0
+ {tclk0 + 23*tck + txin} 0 {tclk0 + 23*tck + txin + 1n} 1
+ {tclk0 + 24*tck + txin} 1 {tclk0 + 24*tck + txin + 1n} 0
+ {tclk0 + 27*tck + txin} 0 {tclk0 + 27*tck + txin + 1n} 1
+ {tclk0 + 28*tck + txin} 1 {tclk0 + 28*tck + txin + 1n} 0
+ )
Vd2 d2level 0 PWL(
+ 0 1
+ {tclk0 + 1*tck + td2} 1 {tclk0 + 1*tck + td2 + 1n} 0
+ {tclk0 + 3*tck + td2} 0 {tclk0 + 3*tck + td2 + 1n} 1
+ {tclk0 + 5*tck + td2} 1 {tclk0 + 5*tck + td2 + 1n} 0
+ {tclk0 + 7*tck + td2} 0 {tclk0 + 7*tck + td2 + 1n} 1
+ {tclk0 + 9*tck + td2} 1 {tclk0 + 9*tck + td2 + 1n} 0
+ {tclk0 + 11*tck + td2} 0 {tclk0 + 11*tck + td2 + 1n} 1
+ {tclk0 + 13*tck + td2} 1 {tclk0 + 13*tck + td2 + 1n} 0
+ {tclk0 + 15*tck + td2} 0 {tclk0 + 15*tck + td2 + 1n} 1
+ {tclk0 + 17*tck + td2} 1 {tclk0 + 17*tck + td2 + 1n} 0
+ {tclk0 + 23*tck + td2} 0 {tclk0 + 23*tck + td2 + 1n} 1
+ {tclk0 + 24*tck + td2} 1 {tclk0 + 24*tck + td2 + 1n} 0
+ {tclk0 + 27*tck + td2} 0 {tclk0 + 27*tck + td2 + 1n} 1
+ {tclk0 + 28*tck + td2} 1 {tclk0 + 28*tck + td2 + 1n} 0
+ )
Vwin1 win1p 0 PULSE(0 {vdd} {tclk0 + 4n} 0.3n 0.3n {tck/2 - 6n} {tck})
Vwin2 win2p 0 PULSE(0 {vdd} {tclk0 + tck/2 + 4n} 0.3n 0.3n {tck/2 - 6n} {tck})
Bwin1 win1 0 V = (time > {thigh} && time < {thigh + tck}) ? {vdd} :
+ ((time > {tlow} && time < {tlow + tck}) ? 0 : v(win1p))
Bwin2 win2 0 V = (time > {thigh} && time < {thigh + tck}) ? 0 :
+ ((time > {tlow} && time < {tlow + tck}) ? {vdd} : v(win2p))
Bf1p f1p_s 0 V = v(win1)*v(d1level)
Bf1n f1n_s 0 V = v(win1)*(1 - v(d1level))
Bf2p f2p_s 0 V = v(win2)*v(d2level)
Bf2n f2n_s 0 V = v(win2)*(1 - v(d2level))
Rf1p f1p_s f1p 100
Rf1n f1n_s f1n 100
Rf2p f2p_s f2p 100
Rf2n f2n_s f2n 100

* trim code 32, then 48 from clock 7
Vhigh high_s 0 PWL(0 0 {tramp} {vdd})
Vtrim4 t4level 0 PWL(0 0 {tclk0 + 7*tck + txin} 0 {tclk0 + 7*tck + txin + 1n} 1)
Bt4 t4_s 0 V = v(high_s)*v(t4level)
Rt0 0 trim0 1k
Rt1 0 trim1 1k
Rt2 0 trim2 1k
Rt3 0 trim3 1k
Rt4 t4_s trim4 1k
Rt5 high_s trim5 1k

* 2 mV in series with each op-amp's plus input, opamp1's from clock 10 and
* opamp2's from clock 12, each switched in while its op-amp is off
Vprobe1 opin1 a1p PWL(0 0 {tclk0 + 10*tck + td2} 0 {tclk0 + 10*tck + td2 + 1n} {probe_v})
Vprobe2 opin2 a2p PWL(0 0 {tclk0 + 11.5*tck + 8n} 0 {tclk0 + 11.5*tck + 9n} {probe_v})

* first integrator with its clocks, bias and trim, loaded by the second
Xclk clk p1 p1b p2 p2b p1d p1db p2d p2db vdd 0 clockgen
Xbias vdd 0 iop1 iop2 icmp bias
Xsc1 inp inn refp refn cal_short f1p f1n p1 p2 p1d p1db p2d sp sn a1p a1n o1p o1n vdd 0 sc1
Xtrim trim0 trim1 trim2 trim3 trim4 trim5 refp refn p1d p2d sp sn vdd 0 trimdac
Xop1 opin1 a1n o1p o1n p2d p2db iop1 vdd 0 opamp1
Xsc2 o1p o1n refp refn f2p f2n p1 p2 p1d p2d p2db a2p a2n o2p o2n vdd 0 sc2
Xop2 opin2 a2n o2p o2n p1d p1db iop2 vdd 0 opamp2
XMcmp icmp icmp 0 0 sg13_lv_nmos w=6u l=1u ng=2  ; comparator bias diode
Cco2p o2p 0 20f  ; comparator input
Cco2n o2n 0 20f

.control
set num_threads=1
save v(clk) v(o1p) v(o1n) v(o2p) v(o2n) v(vdd) v(inp) v(inn) v(refp) v(refn)
save v(f1p) v(f1n) v(f2p) v(f2n) v(trim4) v(opin1) v(a1p) v(opin2) v(a2p)

* quiet run over the whole schedule
tran $&tgrid $&tend 0 $&tmax
wrdata integrators_quiet.txt v(clk) v(o1p) v(o1n) v(o2p) v(o2n) v(vdd) v(inp) v(inn) v(refp) v(refn) v(f1p) v(f1n) v(f2p) v(f2n) v(trim4) v(opin1) v(a1p) v(opin2) v(a2p)

* the first 16 clocks again with the supply step
alterparam step=1
reset
tran $&tgrid $&tstep_end 0 $&tmax
wrdata integrators_step.txt v(clk) v(o1p) v(o1n) v(o2p) v(o2n) v(vdd) v(inp) v(inn) v(refp) v(refn) v(f1p) v(f1n) v(f2p) v(f2n) v(trim4) v(opin1) v(a1p) v(opin2) v(a2p)
.endc
.end
