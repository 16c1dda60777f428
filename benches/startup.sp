kapmod bias start-up on a linear vdd ramp

.param ramp_us=10
.csparam ramp = {ramp_us}
.csparam supply = {vdd}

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

* started levels for the reference operating point
* The nodesets also reach the transient's initial point, where vramp is at 0 V
* and the only solution is the dead one, so the ramp still starts from zero current.
.nodeset v(xbias.vbp)={vdd-0.45} v(xbias.vbpc)={vdd-0.6} v(xbias.vbn)=0.33 v(xbias.vbnc)=0.48

.control
set num_threads=1
save vdd vprobe1#branch vprobe2#branch vprobe3#branch vramp#branch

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

* ramp and 20 us of flat vdd
let tstop = (ramp + 20)*1e-6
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
.endc

.end
