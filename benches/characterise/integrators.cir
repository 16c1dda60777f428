* kapmod characterisation circuit: both integrators with dac bits from
* fblogic and known inputs. integrators.sp runs it, and loads it again from a
* snapshot for the supply step run, so it has a comment for its title line and
* no control section. The cells come from the netlist in corner.sp.
.include corner.sp

* reltol 1e-3 and trtol 25 cut the run to a third of the header's setting and
* moved fb1 and fb2 by under 1e-4 at tt. A 4 ns maximum step stopped the supply
* step run at tt with a time step too small on vdd. At 2 ns the quiet run
* stopped the same way at cold, at 2.51 us, 2 ns after a clock edge, while the
* step run passed that time; at 1.9 ns both ran through at cold. Such stops
* come at clock edges and in the supply ramp, at places that move with any
* numerical change, so integrators.sp repeats a pair that stops short at a
* tighter tolerance, which it writes to tolerance.sp. The deck no longer sets
* rshunt: ngspice-45 crashed loading a snapshot of any circuit with rshunt set
* (an inverter with rshunt=1e12 was enough), and ran it without.
.option reltol=1e-3 trtol=25
.include tolerance.sp

.param tck=122.0703125n
.param tramp=1u
* clocks start 0.22 us after vdd reaches 1.08 V at slow and 0.27 us after the
* bias has started, and the fits skip the first four clocks. At cold and slow
* opamp1's output common mode and summing node are still settling from the
* supply ramp through clock 12 (at cold the common mode rose from 299 to
* 531 mV over clocks 0 to 12 and the summing node fell from 110 to 2 mV); at
* tt and fast they settle within three clocks. The schedule was started eight
* clocks later once, but the integrators then drifted further with the offset
* under the forced bits, and no staircase of the four mismatch samples
* reached its rail.
.param tclk0={10*tck + 1n}
.param txin={-tck/2 + 8n}
.param td2=8n
.param ttone={tclk0 + 4*tck}
.param tstep_end={tclk0 + 14*tck}
.param tend={tclk0 + (62 + 2)*tck + 40n}
.param step_v=0.11
.param probe_v=2m
.param tmax=1.9n
.csparam tgrid={tck/4}
.csparam tend={tend}
.csparam tstep_end={tstep_end}
.csparam tmax={tmax}
.csparam tsnap={ttone - tck/4}
.csparam ttone={ttone}
.csparam ttop={ttone + 8*tck}
.csparam stepv={step_sign*step_v}

* supply. In the step run integrators.sp alters Vstep's last level to the
* psrr bench's 110 mV over eight clocks; a source's level leaves the circuit's
* matrix as it is, so both runs stay the same to the last digit until the step
* starts. A gate that a B-source multiplied with the step had changed the
* matrix, and at fast with no step at all the runs then parted by 85 uV at
* opamp1's output and 0.5 mV at opamp2's.
.param step_sign={vdd > 1.25 ? -1 : 1}
Vsupply vramp 0 PWL(0 0 {tramp} {vdd})
Vstep vsrc vramp PWL(0 0 {ttone} 0 {ttone + 8*tck} 0)
Rsupply vsrc vdd 0.5

* reference, cal_short low
Vrefp refp_s 0 0.5
Rrefp refp_s refp 20
Vrefn refn_s 0 0
Rrefn refn_s refn 20
Rcal 0 cal_short 1k

* clock, phase 1 and phase 2 of clock 14 each held one period longer
.param thigh={tclk0 + (14 + 0.25)*tck}
.param tlow={tclk0 + (14 + 1.75)*tck}
Vclkp clkp 0 PULSE(0 {vdd} {tclk0} 0.5n 0.5n {tck/2 - 0.5n} {tck})
Bclk clk_s 0 V = (time > {thigh} && time < {thigh + tck}) ? {vdd} :
+ ((time > {tlow} && time < {tlow + tck}) ? 0 : v(clkp))
Rclk clk_s clk 100

* differential input of each clock, changed in the phase 2 before. Clocks 0
* to 13 repeat the bits 1, 0, 0, 1 of the psrr bench with no input, and the
* supply step run covers those alone. Clock 14 takes the held steps. From
* clock 19 each integrator in turn runs a staircase of about 0.1 V a clock
* towards either rail, the second with the first held at -0.7 V and +0.7 V and
* the first with the second clipped. The first integrator's staircases start
* vdd - 1.2 V further out, because its swing follows vdd. The first is held
* at -0.7 V for twelve clocks: with the forced bits it drifts by its offset,
* 50 mV by clock 19 in mismatch sample 1 at cold, and the second's steps
* shrink with it, to 0.07 V in sample 2, which took nine clocks to -0.87 V.
Vx xlevel 0 PWL(
+ 0 0
+ {tclk0 + 14*tck + txin} 0 {tclk0 + 14*tck + txin + 1n} 0.4
+ {tclk0 + 17*tck + txin} 0.4 {tclk0 + 17*tck + txin + 1n} -0.4
+ {tclk0 + 18*tck + txin} -0.4 {tclk0 + 18*tck + txin + 1n} -0.2
+ {tclk0 + 19*tck + txin} -0.2 {tclk0 + 19*tck + txin + 1n} 0.3
+ {tclk0 + 20*tck + txin} 0.3 {tclk0 + 20*tck + txin + 1n} -0.5
+ {tclk0 + 22*tck + txin} -0.5 {tclk0 + 22*tck + txin + 1n} -0
+ {tclk0 + 23*tck + txin} -0 {tclk0 + 23*tck + txin + 1n} -0.5
+ {tclk0 + 35*tck + txin} -0.5 {tclk0 + 35*tck + txin + 1n} 0.4
+ {tclk0 + 36*tck + txin} 0.4 {tclk0 + 36*tck + txin + 1n} 0.1
+ {tclk0 + 37*tck + txin} 0.1 {tclk0 + 37*tck + txin + 1n} 0.4
+ {tclk0 + 38*tck + txin} 0.4 {tclk0 + 38*tck + txin + 1n} -0.1
+ {tclk0 + 39*tck + txin} -0.1 {tclk0 + 39*tck + txin + 1n} -0.5
+ {tclk0 + 40*tck + txin} -0.5 {tclk0 + 40*tck + txin + 1n} 0.5
+ {tclk0 + 47*tck + txin} 0.5 {tclk0 + 47*tck + txin + 1n} {0.2 + 2*(vdd - 1.2)}
+ {tclk0 + 48*tck + txin} {0.2 + 2*(vdd - 1.2)} {tclk0 + 48*tck + txin + 1n} -0.3
+ {tclk0 + 53*tck + txin} -0.3 {tclk0 + 53*tck + txin + 1n} -0.5
+ {tclk0 + 55*tck + txin} -0.5 {tclk0 + 55*tck + txin + 1n} -0.3
+ {tclk0 + 56*tck + txin} -0.3 {tclk0 + 56*tck + txin + 1n} {0.2 - 2*(vdd - 1.2)}
+ {tclk0 + 57*tck + txin} {0.2 - 2*(vdd - 1.2)} {tclk0 + 57*tck + txin + 1n} 0.3
+ )
Binp inp_s 0 V = 0.25 + v(xlevel)/2
Binn inn_s 0 V = 0.25 - v(xlevel)/2
Rinp inp_s inp 200
Rinn inn_s inn 200

* comparator decisions as return-to-zero outputs, reset while p1b is low. The
* decision of clock k is the bit of both integrators in clock k + 1.
Vdec decision 0 PWL(
+ 0 1
+ {tclk0 + 0*tck + tck/4} 1 {tclk0 + 0*tck + tck/4 + 1n} 0
+ {tclk0 + 2*tck + tck/4} 0 {tclk0 + 2*tck + tck/4 + 1n} 1
+ {tclk0 + 4*tck + tck/4} 1 {tclk0 + 4*tck + tck/4 + 1n} 0
+ {tclk0 + 6*tck + tck/4} 0 {tclk0 + 6*tck + tck/4 + 1n} 1
+ {tclk0 + 8*tck + tck/4} 1 {tclk0 + 8*tck + tck/4 + 1n} 0
+ {tclk0 + 10*tck + tck/4} 0 {tclk0 + 10*tck + tck/4 + 1n} 1
+ {tclk0 + 12*tck + tck/4} 1 {tclk0 + 12*tck + tck/4 + 1n} 0
+ {tclk0 + 14*tck + tck/4} 0 {tclk0 + 14*tck + tck/4 + 1n} 1
+ {tclk0 + 18*tck + tck/4} 1 {tclk0 + 18*tck + tck/4 + 1n} 0
+ {tclk0 + 20*tck + tck/4} 0 {tclk0 + 20*tck + tck/4 + 1n} 1
+ {tclk0 + 22*tck + tck/4} 1 {tclk0 + 22*tck + tck/4 + 1n} 0
+ {tclk0 + 39*tck + tck/4} 0 {tclk0 + 39*tck + tck/4 + 1n} 1
+ {tclk0 + 47*tck + tck/4} 1 {tclk0 + 47*tck + tck/4 + 1n} 0
+ {tclk0 + 52*tck + tck/4} 0 {tclk0 + 52*tck + tck/4 + 1n} 1
+ )
Bq q_s 0 V = v(p1b)*v(decision)
Bqb qb_s 0 V = v(p1b)*(1 - v(decision))
Rq q_s q 5k  ; output inverter of the comparator
Rqb qb_s qb 5k
Clat p1b 0 10f  ; comparator latch gates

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

* 2 mV in series with each op-amp's plus input, opamp1's from clock 9 and
* opamp2's from clock 11, each switched in while its op-amp is off
Vprobe1 opin1 a1p PWL(0 0 {tclk0 + 9*tck + td2} 0 {tclk0 + 9*tck + td2 + 1n} {probe_v})
Vprobe2 opin2 a2p PWL(0 0 {tclk0 + 10.5*tck + 8n} 0 {tclk0 + 10.5*tck + 9n} {probe_v})

* both integrators with their clocks, bias, trim and feedback logic
Xclk clk p1 p1b p2 p2b p1d p1db p2d p2db vdd 0 clockgen
Xbias vdd 0 iop1 iop2 icmp bias
Xsc1 inp inn refp refn cal_short f1p f1n p1 p2 p1d p1db p2d sp sn a1p a1n o1p o1n vdd 0 sc1
Xtrim trim0 trim1 trim2 trim3 trim4 trim5 refp refn p1d p2d sp sn vdd 0 trimdac
Xop1 opin1 a1n o1p o1n p2d p2db iop1 vdd 0 opamp1
Xsc2 o1p o1n refp refn f2p f2n p1 p2 p1d p2d p2db a2p a2n o2p o2n vdd 0 sc2
Xop2 opin2 a2n o2p o2n p1d p1db iop2 vdd 0 opamp2
Xfb q qb p1d p2 p2b p2d f1p f1n f2p f2n bitstream vdd 0 fblogic
XMcmp icmp icmp 0 0 sg13_lv_nmos w=6u l=1u ng=2  ; comparator bias diode
Cco2p o2p 0 20f  ; comparator input
Cco2n o2n 0 20f
Cbit bitstream 0 50f  ; decimator input
