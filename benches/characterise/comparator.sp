kapmod characterisation, comparator trip point with its own clocks
.include corner.sp
.include ../../cells/clockgen.spice
.include ../../cells/bias.spice
.include ../../cells/comparator.spice
.include ../../cells/fblogic.spice

* vdd is at its level from the operating point on, and the clock starts one
* period later. Started from a 1 us supply ramp, the deck had to wait 1.2 us
* for the bias, and at cold its ramps stopped with a time step too small on
* node vdd at 0.43 to 0.45 us, where clockgen's cross-coupled pair settles as
* vdd passes 0.45 V. From the operating point the trip at all four corners
* was that of the ramped start.
.param tck=122.0703125n
.param nstart=1
.param tclk0={nstart*tck + 1n}
.param vfirst=-40m
.param vstep=16m
.csparam tgrid={tck/4}
.csparam tck={tck}
.csparam tclk0={tclk0}
.csparam nstart={nstart}
.csparam vdd={vdd}

* trtol 15 cuts the time a clock by about a third. At tt, trtol 25 and 100
* left the trip where trtol 7 has it, to 0.1 mV, but trtol 100 stopped in its
* clocks. At reltol 1e-3 the coarse ramps found no trip for the fine one at
* fast, even when the second ramp started one step below the first's bracket,
* so all three run at the header's tolerance. A ramp that stops short is
* repeated at trtol 7, and then at reltol 3e-5, and each repeat is printed.
.option trtol=15 rshunt=1e12

Vsupply vsrc 0 {vdd}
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
save v(q) v(qb) v(o2p) v(o2n) v(clk) v(vdd) v(icmp)

* three ramps, each over the step of the one before where its decisions
* turned high: 16 mV over +-40 mV, then 2 mV, then 0.5 mV. The last is kept
* and runs half a period on, so that its last decision is read.
let first = 0
let low = -40m
let step = 16m
let count = 6
let stage = 1
while stage <= 3
  if stage = 1
    let start = low
  end
  if stage = 2
    let start = low + step
  end
  if stage = 3
    let start = low - step
    let count = 6
  end
  alterparam vfirst = $&start
  alterparam vstep = $&step
  reset
  let stop = tclk0 + count*tck
  if stage = 3
    let stop = stop + tck/2
  end
  tran $&tgrid $&stop
  let reached = time[length(time) - 1]
  if reached < stop - 1n
    echo "repeat: ramp $&stage stopped at $&reached s, repeated at trtol 7"
    option trtol=7
    tran $&tgrid $&stop
    let reached = time[length(time) - 1]
    if reached < stop - 1n
      echo "repeat: ramp $&stage stopped at $&reached s at trtol 7, repeated at reltol 3e-5"
      option reltol=3e-5
      tran $&tgrid $&stop
    end
  end
  if stage = 3
    wrdata comparator_fine.txt v(q) v(qb) v(o2p) v(o2n) v(clk) v(vdd) v(icmp)
  end
  linearize v(q)
  let first = -1
  let n = 0
  while n < count
    let k = 4*(nstart + n) + 3
    if first < 0
      if v(q)[k] > vdd/2
        let first = n
      end
    end
    let n = n + 1
  end
  if first < 0
    echo "comparator trip above the ramp of stage $&stage"
    quit 1
  end
  if stage = 1
    if first < 1
      echo "comparator trip below the coarse ramp"
      quit 1
    end
    let low = start + step*(first - 1)
    let step = 2m
    let count = 8
  end
  if stage = 2
    let low = start + step*(first - 1)
    let step = 0.5m
  end
  let stage = stage + 1
end
.endc
.end
