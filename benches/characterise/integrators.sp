kapmod characterisation, both integrators with dac bits from fblogic and known inputs
.include corner.sp
.include ../../cells/clockgen.spice
.include ../../cells/bias.spice
.include ../../cells/sc1.spice
.include ../../cells/trimdac.spice
.include ../../cells/sc2.spice
.include ../../cells/opamp2.spice
.include ../../cells/fblogic.spice

* reltol 1e-3 and trtol 25 cut the run to a third of the header's setting and
* moved fb1 and fb2 by under 1e-4 at tt. A 4 ns maximum step stopped the supply
* step run at tt with a time step too small on vdd. At 2 ns the quiet run
* stopped the same way at cold, at 2.51 us, 2 ns after a clock edge, while the
* step run passed that time; at 1.9 ns both ran through at cold in 174 s,
* against 225 s at reltol 5e-4 and 462 s when both were repeated at 1e-4.
* Such stops come at clock edges and in the supply ramp, at places that move
* with any numerical change, so a run that stops short is repeated, and each
* repeat is printed. The option command takes effect at the next tran; a
* reset restores reltol 1e-3. rshunt puts 1 Tohm from every node to ground, which
* gives the dynamic nodes of the clock and feedback logic a level while the
* supply ramps (a 1 pA leak over a clock moves a 1 pF integrator by 0.1 uV).
.option reltol=1e-3 trtol=25 rshunt=1e12

.param tck=122.0703125n
.param tramp=1u
* clocks start 0.71 us after vdd reaches its level, where the bias is within
* 7 mV of its level even fast and hot at 1.08 V (62 mV short 0.22 us after
* the ramp there), and the fits skip the first four clocks, which give both
* common-mode loops their refresh phases. The first phase 1 is held for eight
* more periods. Opamp1 waits for the clock in its on state, where its
* common-mode sense is not refreshed, and at cold and slow one refresh phase
* of half a period restores only part of it. Running clocks instead would let
* the integrators drift with their offset under the forced bits.
.param tclk0={22*tck + 1n}
.param thold={tclk0 - 8*tck}
.param txin={-tck/2 + 8n}
.param td2=8n
.param ttone={tclk0 + 4*tck}
.param tstep_end={tclk0 + 14*tck}
.param tend={tclk0 + (70 + 2)*tck + 40n}
.param step_v=0.11
.param step=0
.param probe_v=2m
.param tmax=1.9n
.csparam tgrid={tck/4}
.csparam tend={tend}
.csparam tstep_end={tstep_end}
.csparam tmax={tmax}
.csparam tighten={tighten}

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

* clock from thold, its first phase 1 held until clock 0, and phase 1 and
* phase 2 of clock 14 each held one period longer
.param thigh={tclk0 + (14 + 0.25)*tck}
.param tlow={tclk0 + (14 + 1.75)*tck}
Vclkp clkp 0 PULSE(0 {vdd} {thold} 0.5n 0.5n {tck/2 - 0.5n} {tck})
Bclk clk_s 0 V = (time > {thold + tck/4} && time < {tclk0 + tck/4}) ? {vdd} :
+ ((time > {thigh} && time < {thigh + tck}) ? {vdd} :
+ ((time > {tlow} && time < {tlow + tck}) ? 0 : v(clkp)))
Rclk clk_s clk 100

* differential input of each clock, changed in the phase 2 before. Clocks 0
* to 13 repeat the bits 1, 0, 0, 1 of the psrr bench with no input, and the
* supply step run covers those alone. Clock 14 takes the held steps. From
* clock 21 each integrator in turn runs a staircase of nine outward steps of
* about stair a clock from 0.5 V - stair, so that five or more fall between
* 0.5 V and the swing and the last ones lie beyond it. The second runs
* towards -1 V with the first held at -(0.5 V + 2 stair), and towards +1 V
* with the first held 30 mV higher than the mirror level, because at cold it
* sags by 2 mV a clock there. The first then runs towards +1 V and -1 V with
* the second clipped, and after its fifth step leaves its level by 0.3 V for
* a clock and comes back, which shows how much of the loss the next clock
* gives back. Both swings follow vdd, and so does stair. The clocks
* between the staircases take both integrators to their next start with no
* clipping on the way, so each level is a straight function of stair.
.param stair={0.06 + (vdd - 1.08)/8}
Vx xlevel 0 PWL(
+ 0 0
+ {tclk0 + 14*tck + txin} 0 {tclk0 + 14*tck + txin + 1n} 0.4
+ {tclk0 + 17*tck + txin} 0.4 {tclk0 + 17*tck + txin + 1n} -0.4
+ {tclk0 + 18*tck + txin} -0.4 {tclk0 + 18*tck + txin + 1n} {-0.3667+2.6667*stair}
+ {tclk0 + 19*tck + txin} {-0.3667+2.6667*stair} {tclk0 + 19*tck + txin + 1n} {-0.1667-1.3333*stair}
+ {tclk0 + 20*tck + txin} {-0.1667-1.3333*stair} {tclk0 + 20*tck + txin + 1n} {0.0333-5.3333*stair}
+ {tclk0 + 21*tck + txin} {0.0333-5.3333*stair} {tclk0 + 21*tck + txin + 1n} -0.5
+ {tclk0 + 30*tck + txin} -0.5 {tclk0 + 30*tck + txin + 1n} {-0.3210+5.9048*stair}
+ {tclk0 + 31*tck + txin} {-0.3210+5.9048*stair} {tclk0 + 31*tck + txin + 1n} {-0.2552+4.0762*stair}
+ {tclk0 + 32*tck + txin} {-0.2552+4.0762*stair} {tclk0 + 32*tck + txin + 1n} {-0.1895+2.2476*stair}
+ {tclk0 + 33*tck + txin} {-0.1895+2.2476*stair} {tclk0 + 33*tck + txin + 1n} {-0.1238+0.4190*stair}
+ {tclk0 + 34*tck + txin} {-0.1238+0.4190*stair} {tclk0 + 34*tck + txin + 1n} {-0.0581-1.4095*stair}
+ {tclk0 + 35*tck + txin} {-0.0581-1.4095*stair} {tclk0 + 35*tck + txin + 1n} {+0.0076-3.2381*stair}
+ {tclk0 + 36*tck + txin} {+0.0076-3.2381*stair} {tclk0 + 36*tck + txin + 1n} 0.5
+ {tclk0 + 45*tck + txin} 0.5 {tclk0 + 45*tck + txin + 1n} {0.44-6*stair}
+ {tclk0 + 46*tck + txin} {0.44-6*stair} {tclk0 + 46*tck + txin + 1n} {2*stair-0.5}
+ {tclk0 + 51*tck + txin} {2*stair-0.5} {tclk0 + 51*tck + txin + 1n} -0.1
+ {tclk0 + 52*tck + txin} -0.1 {tclk0 + 52*tck + txin + 1n} 0.1
+ {tclk0 + 53*tck + txin} 0.1 {tclk0 + 53*tck + txin + 1n} {2*stair-0.5}
+ {tclk0 + 57*tck + txin} {2*stair-0.5} {tclk0 + 57*tck + txin + 1n} {-3.5*stair}
+ {tclk0 + 61*tck + txin} {-3.5*stair} {tclk0 + 61*tck + txin + 1n} {0.5-2*stair}
+ {tclk0 + 66*tck + txin} {0.5-2*stair} {tclk0 + 66*tck + txin + 1n} 0.1
+ {tclk0 + 67*tck + txin} 0.1 {tclk0 + 67*tck + txin + 1n} -0.1
+ {tclk0 + 68*tck + txin} -0.1 {tclk0 + 68*tck + txin + 1n} {0.5-2*stair}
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
+ {tclk0 + 19*tck + tck/4} 0 {tclk0 + 19*tck + tck/4 + 1n} 1
+ {tclk0 + 20*tck + tck/4} 1 {tclk0 + 20*tck + tck/4 + 1n} 0
+ {tclk0 + 35*tck + tck/4} 0 {tclk0 + 35*tck + tck/4 + 1n} 1
+ {tclk0 + 45*tck + tck/4} 1 {tclk0 + 45*tck + tck/4 + 1n} 0
+ {tclk0 + 50*tck + tck/4} 0 {tclk0 + 50*tck + tck/4 + 1n} 1
+ {tclk0 + 51*tck + tck/4} 1 {tclk0 + 51*tck + tck/4 + 1n} 0
+ {tclk0 + 56*tck + tck/4} 0 {tclk0 + 56*tck + tck/4 + 1n} 1
+ {tclk0 + 65*tck + tck/4} 1 {tclk0 + 65*tck + tck/4 + 1n} 0
+ {tclk0 + 66*tck + tck/4} 0 {tclk0 + 66*tck + tck/4 + 1n} 1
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

.control
set num_threads=1
echo "quiet_end = $&tend"
echo "step_end = $&tstep_end"
save v(clk) v(o1p) v(o1n) v(o2p) v(o2n) v(vdd) v(inp) v(inn) v(refp) v(refn)
save v(f1p) v(f1n) v(f2p) v(f2n) v(trim4) v(opin1) v(a1p) v(opin2) v(a2p) v(icmp) v(decision)

* quiet run over the whole schedule. A run that stops short is repeated at
* reltol 5e-4 and then at the header's 1e-4. The supply terms come from the
* difference of the step run and this one, so both run at one tolerance: the
* step run starts at the quiet run's, and a repeat of the step run takes a
* quiet partner over its 14 clocks with it. The driver sets tighten (in
* corner.sp) to 1 or 2 to start at 5e-4 or 1e-4, when a run at a looser
* tolerance gave a dac bit that the schedule does not.
set tight = 0
if tighten > 0.5
  option reltol=5e-4
  set tight = 1
end
if tighten > 1.5
  option reltol=1e-4
  set tight = 2
end
tran $&tgrid $&tend 0 $&tmax
let reached = time[length(time) - 1]
if reached < tend - 1n
  if $tight = 0
    echo "repeat: quiet run stopped at $&reached s, repeated at reltol 5e-4"
    option reltol=5e-4
    set tight = 1
    tran $&tgrid $&tend 0 $&tmax
    let reached = time[length(time) - 1]
  end
  if reached < tend - 1n
    if $tight = 1
      echo "repeat: quiet run stopped at $&reached s at reltol 5e-4, repeated at reltol 1e-4"
      option reltol=1e-4
      set tight = 2
      tran $&tgrid $&tend 0 $&tmax
    end
  end
end
wrdata integrators_quiet.txt v(clk) v(o1p) v(o1n) v(o2p) v(o2n) v(vdd) v(inp) v(inn) v(refp) v(refn) v(f1p) v(f1n) v(f2p) v(f2n) v(trim4) v(opin1) v(a1p) v(opin2) v(a2p) v(icmp) v(decision)

* the first 14 clocks again with the supply step, at the quiet run's tolerance
alterparam step=1
reset
if $tight = 1
  option reltol=5e-4
end
if $tight = 2
  option reltol=1e-4
end
tran $&tgrid $&tstep_end 0 $&tmax
let reached = time[length(time) - 1]
if reached < tstep_end - 1n
  if $tight = 0
    echo "repeat: supply step run stopped at $&reached s, repeated at reltol 5e-4 with a quiet partner"
    option reltol=5e-4
    set tight = 1
  else
    echo "repeat: supply step run stopped at $&reached s, repeated at reltol 1e-4 with a quiet partner"
    option reltol=1e-4
    set tight = 2
  end
  tran $&tgrid $&tstep_end 0 $&tmax
  let reached = time[length(time) - 1]
  if reached < tstep_end - 1n
    if $tight = 1
      echo "repeat: supply step run stopped at $&reached s at reltol 5e-4, repeated at reltol 1e-4 with a quiet partner"
      option reltol=1e-4
      set tight = 2
      tran $&tgrid $&tstep_end 0 $&tmax
    end
  end
  wrdata integrators_step.txt v(clk) v(o1p) v(o1n) v(o2p) v(o2n) v(vdd) v(inp) v(inn) v(refp) v(refn) v(f1p) v(f1n) v(f2p) v(f2n) v(trim4) v(opin1) v(a1p) v(opin2) v(a2p) v(icmp) v(decision)
  alterparam step=0
  reset
  if $tight = 1
    option reltol=5e-4
  end
  if $tight = 2
    option reltol=1e-4
  end
  tran $&tgrid $&tstep_end 0 $&tmax
  wrdata integrators_pair.txt v(clk) v(o1p) v(o1n) v(o2p) v(o2n) v(vdd) v(inp) v(inn) v(refp) v(refn) v(f1p) v(f1n) v(f2p) v(f2n) v(trim4) v(opin1) v(a1p) v(opin2) v(a2p) v(icmp) v(decision)
else
  wrdata integrators_step.txt v(clk) v(o1p) v(o1n) v(o2p) v(o2n) v(vdd) v(inp) v(inn) v(refp) v(refn) v(f1p) v(f1n) v(f2p) v(f2n) v(trim4) v(opin1) v(a1p) v(opin2) v(a2p) v(icmp) v(decision)
end
.endc
.end
