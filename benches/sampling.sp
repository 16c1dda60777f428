kapmod first-integrator input switches, 0.55 V tracked onto the sampling capacitors in phase 1

.param tck=122.0703125n
.param tramp=1u
.param tclk0=2u
.param nclock=4
.param vsample=0.55
.param tstop={tclk0 + nclock*tck + tck/2 + 5n}

* supply, reference, input and clock through their source impedances
Vsupply vsrc 0 PWL(0 0 {tramp} {vdd})
Rsupply vsrc vdd 0.5
Vrefp refp_s 0 0.5
Rrefp refp_s refp 20
Vrefn refn_s 0 0
Rrefn refn_s refn 20
Vinp inp_s 0 {vsample}
Rinp inp_s inp 200
Vinn inn_s 0 0.25
Rinn inn_s inn 200
Vclk clk_s 0 PULSE(0 {vdd} {tclk0} 0.5n 0.5n {tck/2 - 0.5n} {tck})
Rclk clk_s clk 100

* dac bits low, calibration short off, trim at mid-code
Rf1p 0 f1p 100
Rf1n 0 f1n 100
Rcal 0 cal_short 1k
Vhigh high_s 0 PWL(0 0 {tramp} {vdd})
Rt5 high_s trim5 1k
Rt4 0 trim4 1k
Rt3 0 trim3 1k
Rt2 0 trim2 1k
Rt1 0 trim1 1k
Rt0 0 trim0 1k

* first integrator network with its clocks
Xclk clk p1 p1b p2 p2b p1d p1db p2d p2db vdd 0 clockgen
Xsc1 inp inn refp refn cal_short f1p f1n p1 p2 p1d p1db p2d sp sn a1p a1n o1p o1n vdd 0 sc1
Xtrim trim0 trim1 trim2 trim3 trim4 trim5 refp refn p1d p2d sp sn vdd 0 trimdac

* the op-amp's nodes held at its input and output common modes, since
* only the signal side in phase 1 is judged here
Ra1p a1p 0 100
Ra1n a1n 0 100
Eout ocm_s 0 vdd 0 0.5
Ro1p ocm_s o1p 100
Ro1n ocm_s o1n 100

* top-level wire loads of the phases
Cwp1 p1 0 60f
Cwp2 p2 0 60f
Cwp1d p1d 0 80f
Cwp2d p2d 0 80f
Cwp1db p1db 0 30f
Cwp2db p2db 0 30f

.tran 0.05n {tstop} 0 0.5n
.csparam tck={tck}
.csparam tclk0={tclk0}
.csparam nclock={nclock}
.csparam vsample={vsample}

.control
set num_threads=1
save v(vdd) v(inp) v(p1) v(p1d) v(sp) v(xsc1.csbp) v(xsc1.csap)
run

* last phase 1: tracking from the rise of p1d to 1 ns before p1 falls
* The bottom-plate switch couples into sp as soon as p1 starts to move, which
* is charge injection and not a tracking error, so it is left out.
let supply = v(vdd)[length(time) - 1]
let half = supply/2
let edge = 0.95*supply
let tphase = tclk0 + nclock*tck - 5e-9
meas tran ton when v(p1d)=$&half rise=1 td=$&tphase
meas tran tsample when v(p1)=$&edge fall=1 td=$&ton

* error of the charge-setting voltage on each half, 0 V and 0.5 V before
let errb = v(inp) - v(xsc1.csbp) + v(sp)
let erra = v(inp) - v(xsc1.csap) + v(sp)
let tread = tsample - 1e-9
meas tran errb_end find errb at=$&tread
meas tran erra_end find erra at=$&tread
let band = 1e-3*vsample
meas tran tbandb when errb=$&band fall=1 td=$&ton
let worst = abs(errb_end)
if abs(erra_end) > worst
  let worst = abs(erra_end)
end
let sample_error_pct = 100*worst/vsample
let track_ns = (tbandb - ton)*1e9
let phase_ns = (tsample - ton)*1e9
echo "sample_error_pct = $&sample_error_pct"
echo "track_ns = $&track_ns"
echo "phase_ns = $&phase_ns"
.endc
.end
