kapmod first integrator supply rejection, a held supply step against a run without it
.include ../cells/kapmod.spice

.param tck=122.0703125n
.param tramp=1u
.param tclk0={8*tck + 1n}
.param nrun=16
.param nsearch=8
.param ttone={tclk0 + 4*tck}
.param trun={ttone + nrun*tck}
.param tsearch={ttone + nsearch*tck}
.param trimcode=32
.param tone=0
.param step_v=0.11
.param trise={8*tck}
.param null=0
.param tmax=2n
.param tmax_null=1.9n
.csparam tck={tck}
.csparam thalf={tck/2}
.param lsb_drift=0.1775m
.csparam trun={trun}
.csparam tsearch={tsearch}
.csparam ttone={ttone}
.csparam lsb_drift={lsb_drift}
.csparam tmax={tmax}
.csparam tmax_null={tmax_null}
.csparam nrun={nrun}
.csparam null={null}

* The 10 kHz tone changes by under 1 % of its amplitude in a clock, so each
* clock sees it as a level. The supply therefore rises by 110 mV over eight
* clocks and holds there for the rest of the run, one way only (up from
* 1.08 V and 1.2 V, down from 1.32 V), and the post script fits the per-clock
* terms that the loop equation turns into the tone at opamp1's output. Against
* the tone's own first clocks, a ramp, the held level keeps the fitted shapes
* (the supply and its running sum) apart, and a smaller step drowns in the
* difference that two quiet runs leave from their time steps alone (null=1
* runs that pair).
.param tone_sign={vdd > 1.25 ? -1 : 1}
Vsupply vramp 0 PWL(0 0 {tramp} {vdd})
Vtone vsrc vramp PWL(0 0 {ttone} 0 {ttone + trise} {tone_sign*step_v*tone})
Rsupply vsrc vdd 0.5

* reference, shorted input at the common mode, clock
Vrefp refp_s 0 0.5
Rrefp refp_s refp 20
Vrefn refn_s 0 0
Rrefn refn_s refn 20
Vcm inp_s 0 0.25
Rinp inp_s inp 200
Rinn inp_s inn 200
Vclk clk_s 0 PULSE(0 {vdd} {tclk0} 0.5n 0.5n {tck/2 - 0.5n} {tck})
Rclk clk_s clk 100
Rcal 0 cal_short 1k

* dac bits 1, 0, 0, 1 repeated, the same in both runs, which keep both integrators centred
Vf2pa f2p_s f2pb PULSE(0 {vdd} {tclk0 + tck/2 + 4n} 0.3n 0.3n {tck/2 - 6n} {4*tck})
Vf2pb f2pb 0 PULSE(0 {vdd} {tclk0 + 7*tck/2 + 4n} 0.3n 0.3n {tck/2 - 6n} {4*tck})
Rf2p f2p_s f2p 100
Vf2na f2n_s f2nb PULSE(0 {vdd} {tclk0 + 3*tck/2 + 4n} 0.3n 0.3n {tck/2 - 6n} {4*tck})
Vf2nb f2nb 0 PULSE(0 {vdd} {tclk0 + 5*tck/2 + 4n} 0.3n 0.3n {tck/2 - 6n} {4*tck})
Rf2n f2n_s f2n 100
Vf1pa f1p_s f1pb PULSE(0 {vdd} {tclk0 + tck + 4n} 0.3n 0.3n {tck/2 - 6n} {4*tck})
Vf1pb f1pb 0 PULSE(0 {vdd} {tclk0 + 4*tck + 4n} 0.3n 0.3n {tck/2 - 6n} {4*tck})
Rf1p f1p_s f1p 100
Vf1na f1n_s f1nb PULSE(0 {vdd} {tclk0 + 2*tck + 4n} 0.3n 0.3n {tck/2 - 6n} {4*tck})
Vf1nb f1nb 0 PULSE(0 {vdd} {tclk0 + 3*tck + 4n} 0.3n 0.3n {tck/2 - 6n} {4*tck})
Rf1n f1n_s f1n 100

* trim code from a parameter, so that the search can change it
Vhigh high_s 0 PWL(0 0 {tramp} {vdd})
Bt0 t0_s 0 V = v(high_s)*({trimcode} - 2*floor({trimcode}/2))
Bt1 t1_s 0 V = v(high_s)*(floor({trimcode}/2) - 2*floor({trimcode}/4))
Bt2 t2_s 0 V = v(high_s)*(floor({trimcode}/4) - 2*floor({trimcode}/8))
Bt3 t3_s 0 V = v(high_s)*(floor({trimcode}/8) - 2*floor({trimcode}/16))
Bt4 t4_s 0 V = v(high_s)*(floor({trimcode}/16) - 2*floor({trimcode}/32))
Bt5 t5_s 0 V = v(high_s)*floor({trimcode}/32)
Rt0 t0_s trim0 1k
Rt1 t1_s trim1 1k
Rt2 t2_s trim2 1k
Rt3 t3_s trim3 1k
Rt4 t4_s trim4 1k
Rt5 t5_s trim5 1k

* first integrator with its clocks, bias and trim, loaded by the second
Xclk clk p1 p1b p2 p2b p1d p1db p2d p2db vdd 0 clockgen
Xbias vdd 0 iop1 iop2 icmp bias
Xsc1 inp inn refp refn cal_short f1p f1n p1 p2 p1d p1db p2d sp sn a1p a1n o1p o1n vdd 0 sc1
Xtrim trim0 trim1 trim2 trim3 trim4 trim5 refp refn p1d p2d sp sn vdd 0 trimdac
Xop1 a1p a1n o1p o1n p2d p2db iop1 vdd 0 opamp1
Xsc2 o1p o1n refp refn f2p f2n p1 p2 p1d p2d p2db a2p a2n o2p o2n vdd 0 sc2
Xop2 a2p a2n o2p o2n p1d p1db iop2 vdd 0 opamp2
XMcmp icmp icmp 0 0 sg13_lv_nmos w=6u l=1u ng=2  ; comparator bias diode
Cco2p o2p 0 20f  ; comparator input
Cco2n o2n 0 20f


.control
save v(o1p) v(o1n) v(o2p) v(o2n) v(vdd)

* quiet run at mid-code
tran $&thalf $&trun 0 $&tmax
let vd = v(o1p) - v(o1n)
let t0 = ttone - 1e-9
let t1 = tsearch - 1e-9
meas tran yfirst find vd at=$&t0
meas tran ylast find vd at=$&t1
let drift = (ylast - yfirst)/(tsearch - ttone)*tck
let search_drift_mv = drift*1000
let code = 32

* trim and run again where the offset would carry the output more than
* 0.15 V over the run, since the running loop keeps it centred
if abs(drift)*nrun gt 0.15
  let code = 32 + floor(drift/lsb_drift + 0.5)
  if code gt 63
    let code = 63
  end
  if code lt 0
    let code = 0
  end
  alterparam trimcode=$&code
  reset
  tran $&thalf $&trun 0 $&tmax
end
let trim_code = code
print search_drift_mv trim_code
linearize v(o1p) v(o1n) v(o2p) v(o2n) v(vdd)
let y1 = v(o1p) - v(o1n)
let y2 = v(o2p) - v(o2n)
let supply = v(vdd)
wrdata psrr_quiet.txt y1 y2 supply

* null pair: the quiet run again with another maximum step
if null gt 0
  reset
  tran $&thalf $&trun 0 $&tmax_null
  linearize v(o1p) v(o1n) v(o2p) v(o2n) v(vdd)
  let y1 = v(o1p) - v(o1n)
  let y2 = v(o2p) - v(o2n)
  let supply = v(vdd)
  wrdata psrr_null.txt y1 y2 supply
end

* tone run with the same bits
alterparam tone=1
reset
tran $&thalf $&trun 0 $&tmax
linearize v(o1p) v(o1n) v(o2p) v(o2n) v(vdd)
let y1 = v(o1p) - v(o1n)
let y2 = v(o2p) - v(o2n)
let supply = v(vdd)
wrdata psrr_tone.txt y1 y2 supply
.endc
.end
