kapmod bias start-up on a linear vdd ramp

.param ramp_us=10
.param dead_us=20
.csparam ramp = {ramp_us}
.csparam supply = {vdd}
.csparam deadwindow = {dead_us}

* supply ramp, no decoupling
vramp ramp_source 0 dc {vdd} pwl(0 0 {ramp_us*1u} {vdd})
rsource ramp_source vdd 1

xbias vdd 0 iop1 iop2 icmp bias

* consumer diodes behind current probes
vprobe1 iop1 load1 0
xload1 load1 load1 0 0 sg13_lv_nmos w=2u l=0.5u ng=1  ; opamp1 bias diode
vprobe2 iop2 load2 0
xload2 load2 load2 0 0 sg13_lv_nmos w=2u l=0.5u ng=1  ; opamp2 bias diode
vprobe3 icmp load3 0
xload3 load3 load3 0 0 sg13_lv_nmos w=6u l=1u ng=2  ; comparator bias diode

* second copy on a flat supply, released from the zero-current state at t = 0
* Its core nodes are held at their dead levels by .ic in the transient's
* initial point only, so the op below and the ramp copy are not affected.
vflat flat_source 0 dc {vdd}
rflat flat_source vflat 1
xdead vflat 0 dop1 dop2 dcmp bias
vdead1 dop1 dload1 0
xdload1 dload1 dload1 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
vdead2 dop2 dload2 0
xdload2 dload2 dload2 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
vdead3 dcmp dload3 0
xdload3 dload3 dload3 0 0 sg13_lv_nmos w=6u l=1u ng=2
.ic v(xdead.vbp)={vdd} v(xdead.vbpc)={vdd} v(xdead.vbn)=0 v(xdead.vbnc)=0

* started levels for the reference operating point
* The nodesets also reach the transient's initial point, where vramp is at 0 V
* and the only solution is the dead one, so the ramp still starts from zero current.
.nodeset v(xbias.vbp)={vdd-0.45} v(xbias.vbpc)={vdd-0.6} v(xbias.vbn)=0.33 v(xbias.vbnc)=0.48

.control
set num_threads=1
save vdd vprobe1#branch vprobe2#branch vprobe3#branch vramp#branch vdead1#branch vdead2#branch vdead3#branch

* started reference at full vdd
op
let started1 = vprobe1#branch
let started2 = vprobe2#branch
let started3 = vprobe3#branch
setplot const
let started = vector(3)
let started[0] = op1.started1
let started[1] = op1.started2
let started[2] = op1.started3

* ramp and 20 us of flat vdd, at least the dead-start window
let tstop = (ramp + 20)*1e-6
if tstop < deadwindow*1e-6
  let tstop = deadwindow*1e-6
end
let tmax = 50e-9
if ramp < 50
  let tmax = ramp*1e-9
end
tran $&tmax $&tstop 0 $&tmax

* timing starts at min(1.08 V, vdd) - 1 mV
let count = length(time)
let index = vector(count)
let level = 1.079
if supply < 1.08
  let level = supply - 1e-3
end
let above = v(vdd) ge level
let unpowered = 1 - vecmax(above)
let first = vecmin(index + count*(1 - above))
let start = time[first]
if first > 0
  let before = first - 1
  let start = time[before] + (level - v(vdd)[before])*(time[first] - time[before])/(v(vdd)[first] - v(vdd)[before])
end

* last exit from 5% of the final value, per load current
let last = count - 1
let final = vector(3)
let settle = 0
let dead = 0
let broken = 0
let output = 0
while output < 3
  if output = 0
    let current = vprobe1#branch
  end
  if output = 1
    let current = vprobe2#branch
  end
  if output = 2
    let current = vprobe3#branch
  end
  let settled = current[last]
  let final[output] = settled
  let band = 0.05*abs(settled)
  let outside = (abs(current - settled) gt band)*(index ge first)
  if vecmax(outside) > 0
    let leaving = vecmax(outside*index)
    let after = leaving + 1
    let side = 2*(current[leaving] gt settled) - 1
    let edge = settled + side*band
    let crossing = -1
    let crossing = time[leaving] + (edge - current[leaving])*(time[after] - time[leaving])/(current[after] - current[leaving])
    if crossing < time[leaving]
      let broken = 1
    end
    if crossing - start > settle
      let settle = crossing - start
    end
  end
  if abs(settled - started[output]) > 0.05*abs(started[output])
    let dead = 1
  end
  let output = output + 1
end

* dead start: last exit from 5% of the started value within the window
let window = deadwindow*1e-6
let inside = time le window
let stop = vecmax(inside*index)
let deadstart = 0
let stuck = 0
let lost = 0
let output = 0
while output < 3
  if output = 0
    let current = vdead1#branch
  end
  if output = 1
    let current = vdead2#branch
  end
  if output = 2
    let current = vdead3#branch
  end
  let target = started[output]
  let band = 0.05*abs(target)
  if abs(current[stop] - target) > band
    let stuck = 1
  end
  let outside = (abs(current - target) gt band)*inside
  if vecmax(outside) > 0
    let leaving = vecmax(outside*index)
    let after = leaving + 1
    let side = 2*(current[leaving] gt target) - 1
    let edge = target + side*band
    let crossing = time[leaving] + (edge - current[leaving])*(time[after] - time[leaving])/(current[after] - current[leaving])
    if crossing < time[leaving]
      let lost = 1
    end
    if crossing > deadstart
      let deadstart = crossing
    end
  end
  let output = output + 1
end
let dead_start_us = deadstart*1e6
let dead_end_ua = vdead1#branch[stop]*1e6
echo "dead_end_ua = $&dead_end_ua"

let iref_op_ua = started[0]*1e6
let iref_final_ua = final[0]*1e6
let idd_ua = -vramp#branch[last]*1e6
let settle_us = settle*1e6
echo "iref_op_ua = $&iref_op_ua"
echo "iref_final_ua = $&iref_final_ua"
echo "idd_ua = $&idd_ua"

* a dead operating point would make a dead ramp look settled
let unstarted = vecmin(started) lt 1e-6
if unpowered > 0
  echo "settle_us not printed: vdd never reached the timing level"
end
if unstarted > 0
  echo "settle_us not printed: the operating point did not find the started state"
end
if dead > 0
  echo "settle_us not printed: a load current ended more than 5% from its started value"
end
if broken > 0
  echo "settle_us not printed: a band crossing could not be located"
end
if unpowered + unstarted + dead + broken = 0
  echo "settle_us = $&settle_us"
end
if stuck > 0
  echo "dead_start_us not printed: a load current was not within 5% of its started value $&deadwindow us after release from the zero-current state"
end
if lost > 0
  echo "dead_start_us not printed: a band crossing of the dead start could not be located"
end
if unstarted + stuck + lost = 0
  echo "dead_start_us = $&dead_start_us"
end
.endc

.end
