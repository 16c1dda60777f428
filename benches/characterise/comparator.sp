kapmod characterisation, comparator trip point with its own clocks
.include corner.sp
.include ../../cells/clockgen.spice
.include ../../cells/bias.spice
.include ../../cells/comparator.spice
.include ../../cells/fblogic.spice

.param tck=122.0703125n
.param tramp=1u
.param tclk0={8*tck + 1n}
.param nlevel=12
.param vfirst=-48m
.param vstep=8m
.param tend={tclk0 + nlevel*tck}
.csparam tgrid={tck/4}
.csparam tend={tend}
.csparam nlevel={nlevel}
.csparam tck={tck}
.csparam tclk0={tclk0}
.csparam vdd={vdd}
.csparam coarse_first={vfirst}
.csparam coarse_step={vstep}

Vsupply vsrc 0 PWL(0 0 {tramp} {vdd})
Rsupply vsrc vdd 0.5
Vclk clk_s 0 PULSE(0 {vdd} {tclk0} 0.5n 0.5n {tck/2 - 0.5n} {tck})
Rclk clk_s clk 100

* opamp2's outputs as the comparator sees them: at vdd while opamp2 is off,
* down at vdd/2 within 8 ns of phase 1, back up 3 ns after the decision
Vcm cm 0 PULSE({vdd} {vdd/2} {tclk0 + 2n} 8n 5n {tck/2 - 7n} {tck})
Vwin win 0 PULSE(0 1 {tclk0 + 2n} 8n 5n {tck/2 - 7n} {tck})
Binp inp_s 0 V = v(cm) + v(win)*({vfirst} + {vstep}*floor((time - {tclk0})/{tck}))/2
Binn inn_s 0 V = v(cm) - v(win)*({vfirst} + {vstep}*floor((time - {tclk0})/{tck}))/2
Rinp inp_s o2p 1k
Rinn inn_s o2n 1k

* comparator loaded by the feedback logic
Xclk clk p1 p1b p2 p2b p1d p1db p2d p2db vdd 0 clockgen
Xbias vdd 0 iop1 iop2 icmp bias
XMop1 iop1 iop1 0 0 sg13_lv_nmos w=2u l=0.5u  ; opamp1 bias diode
XMop2 iop2 iop2 0 0 sg13_lv_nmos w=2u l=0.5u  ; opamp2 bias diode
Xcmp o2p o2n p1b p1 q qb icmp vdd 0 comparator
Xfb q qb p1d p2 p2b p2d f1p f1n f2p f2n bitstream vdd 0 fblogic
Cf1p f1p 0 0.3p  ; first dac switch gates
Cf1n f1n 0 0.3p
Cf2p f2p 0 0.1p
Cf2n f2n 0 0.1p
Cbit bitstream 0 50f

.control
set num_threads=1
save v(q) v(qb) v(o2p) v(o2n) v(clk)

* coarse ramp, then a fine one around the first clock that decided high
tran $&tgrid $&tend
wrdata comparator_coarse.txt v(q) v(qb) v(o2p) v(o2n) v(clk)
linearize v(q)
let first = -1
let n = 0
while n < nlevel
  let k = 4*(8 + n) + 3
  if first < 0
    if v(q)[k] > vdd/2
      let first = n
    end
  end
  let n = n + 1
end
if first < 1
  echo "comparator trip outside the coarse ramp"
  quit 1
end
let vfine = coarse_first + coarse_step*(first - 1) - coarse_step/14
let vfine_step = coarse_step/14
alterparam vfirst=$&vfine
alterparam vstep=$&vfine_step
reset
let tfine = tclk0 + 16*tck
tran $&tgrid $&tfine
wrdata comparator_fine.txt v(q) v(qb) v(o2p) v(o2n) v(clk)
.endc
.end
