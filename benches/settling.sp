kapmod first integrator settling, 300 mV differential step with phase 2 held for 1 us
.include ../cells/kapmod.spice

.param tck=122.0703125n
.param tramp=1u
.param tclk0=2u
.param npre=8
.param tstep={tclk0 + npre*tck}
.param thold={tstep + tck/2}
.param tend={thold + 1u}

* supply, reference and step input through their source impedances
Vsupply vsrc 0 PWL(0 0 {tramp} {vdd})
Rsupply vsrc vdd 0.5
Vrefp refp_s 0 0.5
Rrefp refp_s refp 20
Vrefn refn_s 0 0
Rrefn refn_s refn 20
Vinp inp_s 0 0.3
Rinp inp_s inp 200
Vinn inn_s 0 0.2
Rinn inn_s inn 200

* clock, stopped low after the step cycle so that phase 2 lasts 1 us
Vclkrun clkrun 0 PULSE(0 {vdd} {tclk0} 0.5n 0.5n {tck/2 - 0.5n} {tck})
Bclk clk_s 0 V = v(clkrun) * (time < thold + tck/4 ? 1 : 0)
Rclk clk_s clk 100

* input shorted before the step cycle, dac adds +0.25 V in the step cycle only
Vcal cal_s 0 PWL(0 0 {tramp} {vdd} {tstep - 10n} {vdd} {tstep - 9n} 0)
Rcal cal_s cal_short 1k
Vf1n f1n_s 0 PWL(0 0 {tstep + 5n} 0 {tstep + 5.5n} {vdd} {tstep + tck/2 - 2n} {vdd} {tstep + tck/2 - 1.5n} 0)
Rf1n f1n_s f1n 100
Rf1p 0 f1p 100
Rf2p 0 f2p 100
Rf2n 0 f2n 100
Vhigh high_s 0 PWL(0 0 {tramp} {vdd})
Rt5 high_s trim5 1k
Rt4 0 trim4 1k
Rt3 0 trim3 1k
Rt2 0 trim2 1k
Rt1 0 trim1 1k
Rt0 0 trim0 1k

* first integrator with its clocks and bias, loaded by the second
Xclk clk p1 p1b p2 p2b p1d p1db p2d p2db vdd 0 clockgen
Xbias vdd 0 iop1 iop2 icmp bias
Xsc1 inp inn refp refn cal_short f1p f1n p1 p2 p1d p1db p2d sp sn a1p a1n o1p o1n vdd 0 sc1
Xtrim trim0 trim1 trim2 trim3 trim4 trim5 refp refn p1d p2d sp sn vdd 0 trimdac
Xop1 a1p a1n o1p o1n p2d p2db iop1 vdd 0 opamp1
Xsc2 o1p o1n refp refn f2p f2n p1 p2 p1d p2d p2db a2p a2n o2p o2n vdd 0 sc2
Xop2 a2p a2n o2p o2n p1d p1db iop2 vdd 0 opamp2
XMcmp icmp icmp 0 0 sg13_lv_nmos w=6u l=1u ng=2  ; comparator bias diode

.csparam tck={tck}
.tran 0.05n {tend} 0 0.2n
.save v(o1p) v(o1n) v(p2d) v(vdd)

.control
run
let half = v(vdd)/2
let vd = v(o1p) - v(o1n)
let vcm = (v(o1p) + v(o1n))/2
let tlast = time[length(time) - 1]

* turn-on of the step cycle and the held value of the cycle before
meas tran ton when v(p2d)=half rise=last
meas tran toff when v(p2d)=half fall=last
let tprior = toff - 1.5e-9
let tfinal = tlast - 1e-9
meas tran vinit find vd at=$&tprior
meas tran vfinal find vd at=$&tfinal
meas tran cmfinal find vcm at=$&tfinal

* last exit from the 0.1 % band, common-mode return and slewing
let step = vfinal - vinit
let band = abs(step)*1e-3
let err = abs(vd - vfinal)
meas tran tsettle when err=$&band cross=last
let errcm = abs(vcm - cmfinal)
meas tran tcm when errcm=5e-3 cross=last
let near = abs(vd - vfinal) - 0.1*abs(step)
meas tran tslew when near=0 fall=1 from=$&ton
let settle_ns = (tsettle - ton)*1e9
let cm_return_ns = (tcm - ton)*1e9
let slew_ns = (tslew - ton)*1e9
let step_mv = step*1000
let out_cm_mv = cmfinal*1000

* common-mode and differential errors where a running phase 2 would end
let tend2 = ton + tck/2 - 3e-9
meas tran cm_end find vcm at=$&tend2
meas tran vd_end find vd at=$&tend2
let cm_end_mv = (cm_end - cmfinal)*1000
let error_end_uv = (vd_end - vfinal)*1e6
print settle_ns cm_return_ns slew_ns step_mv out_cm_mv cm_end_mv error_end_uv

* step response for the datasheet's plot
wrdata settling_wave.txt vd vcm
.endc
.end
