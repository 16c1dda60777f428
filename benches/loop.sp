loop gain of the first op-amp alone in its integrator

* the integrator runs on the phase 2 clocks, so the op-amp is on when the
* transient stops and the ac runs start from that state
.param per=122n

vdd vdd 0 {vdd}
xbias vdd 0 iop1 iop2 icmp bias
XMop2 iop2 iop2 0 0 sg13_lv_nmos w=2u l=0.5u  ; opamp2 bias diode
XMcmp icmp icmp 0 0 sg13_lv_nmos w=6u l=1u ng=2  ; comparator bias diode

* clocks, 0.3 ns edges through 100 ohm, dc levels hold the on state for ac
vp1 p1_s 0 dc 0 pulse(0 {vdd} 2n 0.3n 0.3n 58.7n {per})
vp2 p2_s 0 dc {vdd} pulse(0 {vdd} 63n 0.3n 0.3n 58.7n {per})
vp2d p2d_s 0 dc {vdd} pulse(0 {vdd} 64n 0.3n 0.3n 58.7n {per})
vp2db p2db_s 0 dc 0 pulse({vdd} 0 64n 0.3n 0.3n 58.7n {per})
rp1 p1_s p1 100
rp2 p2_s p2 100
rp2d p2d_s p2d 100
rp2db p2db_s p2db 100

* opamp1 and its integrator load
xop1 a1p a1n o1p o1n p2d p2db iop1 vdd 0 opamp1
vpr1p o1p l1p dc 0 ac 0
vpr1n o1n l1n dc 0 ac 0
ipr1p 0 l1p dc 0 ac 0
ipr1n 0 l1n dc 0 ac 0
XCi1p a1n l1p cap_cmim w=63.25u l=63.25u  ; cint1, 6 pF
XCi1n a1p l1n cap_cmim w=63.25u l=63.25u
XCo1p l1p 0 cap_cmim w=19.15u l=19.15u  ; cs2 and wiring, 0.55 pF
XCo1n l1n 0 cap_cmim w=19.15u l=19.15u
XMs1p a1p p2 s1p 0 sg13_lv_nmos w=10u l=0.13u  ; summing-side switch
XMs1n a1n p2 s1n 0 sg13_lv_nmos w=10u l=0.13u
XMr1p s1p p1 0 0 sg13_lv_nmos w=10u l=0.13u
XMr1n s1n p1 0 0 sg13_lv_nmos w=10u l=0.13u
XCs1p s1p 0 cap_cmim w=64.81u l=64.81u  ; cs1, cfb1 and trim, 6.3 pF
XCs1n s1n 0 cap_cmim w=64.81u l=64.81u

* floating nodes, held at the transient's end values for ac through 1 gohm
vh1p h1p 0 dc {vdd/2}
vh1n h1n 0 dc {vdd/2}
vhc1 hc1 0 dc 0.4
rh1p h1p a1p 1e9
rh1n h1n a1n 1e9
rhc1 hc1 xop1.cmsense 1e9

.control
set num_threads=1
save a1p a1n o1p o1n l1p l1n xop1.cmsense i(vpr1p) i(vpr1n)
tran 0.1n 731n
let last = length(time) - 1
let value = v(a1p)[last]
set h1p = $&value
let value = v(a1n)[last]
set h1n = $&value
let value = v(xop1.cmsense)[last]
set x1 = $&value
let value = (v(o1p)[last] + v(o1n)[last])/2
set cm1 = $&value
alter vh1p dc = $h1p
alter vh1n dc = $h1n

* the held cm sense node is bisected until the dc output common mode equals
* the transient's, because the open cm loop turns a millivolt of residue there
* into tens of millivolts at the outputs
let value = $x1 - 0.2
set lo1 = $&value
let value = $x1 + 0.2
set hi1 = $&value
repeat 24
  let value = ($lo1 + $hi1)/2
  set x1 = $&value
  alter vhc1 dc = $x1
  op
  if (v(o1p) + v(o1n))/2 > $cm1
    set lo1 = $x1
  else
    set hi1 = $x1
  end
end
alter vhc1 dc = $x1
op
let out_cm_v = (v(o1p) + v(o1n))/2
print out_cm_v
echo "tran_cm_v = $cm1"

* voltage injection, then current injection, differential at the outputs
alter vpr1p acmag = 0.5
alter vpr1n acmag = -0.5
ac dec 20 10 10g
set vrun = $curplot
alter vpr1p acmag = 0
alter vpr1n acmag = 0
alter ipr1p acmag = 0.5
alter ipr1n acmag = -0.5
ac dec 20 10 10g
set irun = $curplot

* loop gain, t = (tv ti - 1)/(tv + ti + 2)
let tv = -({$vrun}.v(o1p) - {$vrun}.v(o1n))/({$vrun}.v(l1p) - {$vrun}.v(l1n))
let ir = {$irun}.i(vpr1p) - {$irun}.i(vpr1n)
let ti = -ir/(1 + ir)
let loop1 = (tv*ti - 1)/(tv + ti + 2)

* margin at the unity crossing, phase unwrapped against its value at 10 khz
let mag_dm = mag(loop1)
let phase_dm = cph(loop1)*180/pi
meas ac cross when mag_dm=1 fall=1
meas ac cross_phase find phase_dm when mag_dm=1 fall=1
meas ac low_phase find phase_dm at=10k
meas ac low_gain find mag_dm at=10k
let pm_deg = 180 + cross_phase - 360*floor(low_phase/360 + 0.5)
let ugf_mhz = cross/1e6
let gain_db = db(low_gain)
print pm_deg ugf_mhz gain_db
.endc
.end
