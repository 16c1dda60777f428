stability of opamp1 and opamp2 in their integrators

* both integrators run on the phase 2 clocks here, so that both op-amps are on
* when the transient stops and the ac runs start from that state
.param per=122n

vdd vdd 0 {vdd}
xbias vdd 0 iop1 iop2 icmp bias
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

* opamp2 and its integrator load
xop2 a2p a2n o2p o2n p2d p2db iop2 vdd 0 opamp2
vpr2p o2p l2p dc 0 ac 0
vpr2n o2n l2n dc 0 ac 0
ipr2p 0 l2p dc 0 ac 0
ipr2n 0 l2n dc 0 ac 0
XCi2p a2n l2p cap_cmim w=25.82u l=25.82u  ; cint2, 1 pF
XCi2n a2p l2n cap_cmim w=25.82u l=25.82u
XCo2p l2p 0 cap_cmim w=5.77u l=5.77u  ; comparator input and wiring, 50 fF
XCo2n l2n 0 cap_cmim w=5.77u l=5.77u
XMs2p a2p p2 s2p 0 sg13_lv_nmos w=3u l=0.13u  ; summing-side switch
XMs2n a2n p2 s2n 0 sg13_lv_nmos w=3u l=0.13u
XMr2p s2p p1 0 0 sg13_lv_nmos w=3u l=0.13u
XMr2n s2n p1 0 0 sg13_lv_nmos w=3u l=0.13u
XCs2p s2p 0 cap_cmim w=28.87u l=28.87u  ; cs2, c_cm2 and cfb2, 1.25 pF
XCs2n s2n 0 cap_cmim w=28.87u l=28.87u

* cm loop probes across the series gate resistor (cmsense to cmgate inside
* each op-amp), where the norton pair stands for a voltage source in series
* with that resistor
ivc1 xop1.cmgate xop1.cmsense dc 0 ac 0
iic1 0 xop1.cmgate dc 0 ac 0
ivc2 xop2.cmgate xop2.cmsense dc 0 ac 0
iic2 0 xop2.cmgate dc 0 ac 0

* replicas of the gate resistors, read for the norton scaling
XRr1 rr1 rb1 0 rppd w=1u l=2u b=0
vrb1 rb1 0 dc 0
irr1 0 rr1 dc 0 ac 1
XRr2 rr2 rb2 0 rppd w=1u l=2u b=0
vrb2 rb2 0 dc 0
irr2 0 rr2 dc 0 ac 1

* floating nodes, held at the transient's end values for ac through 1 gohm,
* which is small against gate and junction leakage and puts the holding
* corner near 10 hz
vh1p h1p 0 dc {vdd/2}
vh1n h1n 0 dc {vdd/2}
vh2p h2p 0 dc {vdd/2}
vh2n h2n 0 dc {vdd/2}
vhc1 hc1 0 dc 0.4
vhc2 hc2 0 dc 0.4
rh1p h1p a1p 1e9
rh1n h1n a1n 1e9
rh2p h2p a2p 1e9
rh2n h2n a2n 1e9
rhc1 hc1 xop1.cmsense 1e9
rhc2 hc2 xop2.cmsense 1e9

.control
save a1p a1n o1p o1n l1p l1n xop1.cmsense xop1.cmgate rr1 i(vpr1p) i(vpr1n)
save a2p a2n o2p o2n l2p l2n xop2.cmsense xop2.cmgate rr2 i(vpr2p) i(vpr2n)
tran 0.1n 731n
let last = length(time) - 1
let value = v(a1p)[last]
set h1p = $&value
let value = v(a1n)[last]
set h1n = $&value
let value = v(a2p)[last]
set h2p = $&value
let value = v(a2n)[last]
set h2n = $&value
let value = v(xop1.cmsense)[last]
set x1 = $&value
let value = v(xop2.cmsense)[last]
set x2 = $&value
let value = (v(o1p)[last] + v(o1n)[last])/2
set cm1 = $&value
let value = (v(o2p)[last] + v(o2n)[last])/2
set cm2 = $&value
alter vh1p dc = $h1p
alter vh1n dc = $h1n
alter vh2p dc = $h2p
alter vh2n dc = $h2n

* the held cm sense nodes are bisected until the dc output common modes
* equal the transient's, because the open cm loop turns a millivolt of
* residue on those nodes into tens of millivolts at the outputs
let value = $x1 - 0.2
set lo1 = $&value
let value = $x1 + 0.2
set hi1 = $&value
let value = $x2 - 0.2
set lo2 = $&value
let value = $x2 + 0.2
set hi2 = $&value
repeat 24
  let value = ($lo1 + $hi1)/2
  set x1 = $&value
  let value = ($lo2 + $hi2)/2
  set x2 = $&value
  alter vhc1 dc = $x1
  alter vhc2 dc = $x2
  op
  if (v(o1p) + v(o1n))/2 > $cm1
    set lo1 = $x1
  else
    set hi1 = $x1
  end
  if (v(o2p) + v(o2n))/2 > $cm2
    set lo2 = $x2
  else
    set hi2 = $x2
  end
end
alter vhc1 dc = $x1
alter vhc2 dc = $x2
alter vrb1 dc = $x1
alter vrb2 dc = $x2
op
let out_cm1_v = (v(o1p) + v(o1n))/2
let out_cm2_v = (v(o2p) + v(o2n))/2
print out_cm1_v out_cm2_v
echo "tran_cm1_v = $cm1"
echo "tran_cm2_v = $cm2"

* differential and common-mode loops are injected in runs of their own, because
* the drawn op-amp's small asymmetries turn a common-mode drive into a
* differential reading
* voltage injection, differential at the outputs
alter vpr1p acmag = 0.5
alter vpr1n acmag = -0.5
alter vpr2p acmag = 0.5
alter vpr2n acmag = -0.5
ac dec 20 10 10g
set vrun = $curplot

* current injection, differential at the outputs
alter vpr1p acmag = 0
alter vpr1n acmag = 0
alter vpr2p acmag = 0
alter vpr2n acmag = 0
alter ipr1p acmag = 0.5
alter ipr1n acmag = -0.5
alter ipr2p acmag = 0.5
alter ipr2n acmag = -0.5
ac dec 20 10 10g
set irun = $curplot

* voltage injection across the gate resistors
alter ipr1p acmag = 0
alter ipr1n acmag = 0
alter ipr2p acmag = 0
alter ipr2n acmag = 0
alter ivc1 acmag = 1
alter ivc2 acmag = 1
ac dec 20 10 10g
set vcrun = $curplot

* current injection at the same points
alter ivc1 acmag = 0
alter ivc2 acmag = 0
alter iic1 acmag = 1
alter iic2 acmag = 1
ac dec 20 10 10g
set icrun = $curplot

* loop gains, t = (tv ti - 1)/(tv + ti + 2)
let r1 = real({$vcrun}.v(rr1)[0])
let r2 = real({$vcrun}.v(rr2)[0])
let tv = -({$vrun}.v(o1p) - {$vrun}.v(o1n))/({$vrun}.v(l1p) - {$vrun}.v(l1n))
let ir = {$irun}.i(vpr1p) - {$irun}.i(vpr1n)
let ti = -ir/(1 + ir)
let loop1 = (tv*ti - 1)/(tv + ti + 2)
let tv = -({$vcrun}.v(xop1.cmgate) + r1)/{$vcrun}.v(xop1.cmgate)
let ir = ({$icrun}.v(xop1.cmsense) - {$icrun}.v(xop1.cmgate))/r1
let ti = -ir/(1 + ir)
let loopcm1 = (tv*ti - 1)/(tv + ti + 2)
let tv = -({$vrun}.v(o2p) - {$vrun}.v(o2n))/({$vrun}.v(l2p) - {$vrun}.v(l2n))
let ir = {$irun}.i(vpr2p) - {$irun}.i(vpr2n)
let ti = -ir/(1 + ir)
let loop2 = (tv*ti - 1)/(tv + ti + 2)
let tv = -({$vcrun}.v(xop2.cmgate) + r2)/{$vcrun}.v(xop2.cmgate)
let ir = ({$icrun}.v(xop2.cmsense) - {$icrun}.v(xop2.cmgate))/r2
let ti = -ir/(1 + ir)
let loopcm2 = (tv*ti - 1)/(tv + ti + 2)

* margins at the unity crossings, phase and low-frequency gain read at 10 khz
* because the holding resistors end the loops below that
let mag_dm1 = mag(loop1)
let phase_dm1 = cph(loop1)*180/pi
let mag_cm1 = mag(loopcm1)
let phase_cm1 = cph(loopcm1)*180/pi
let mag_dm2 = mag(loop2)
let phase_dm2 = cph(loop2)*180/pi
let mag_cm2 = mag(loopcm2)
let phase_cm2 = cph(loopcm2)*180/pi
meas ac cross1 when mag_dm1=1 fall=1
meas ac cross_phase_dm1 find phase_dm1 when mag_dm1=1 fall=1
meas ac low_phase_dm1 find phase_dm1 at=10k
meas ac cross_cm1 when mag_cm1=1 fall=1
meas ac cross_phase_cm1 find phase_cm1 when mag_cm1=1 fall=1
meas ac low_phase_cm1 find phase_cm1 at=10k
meas ac cross2 when mag_dm2=1 fall=1
meas ac cross_phase_dm2 find phase_dm2 when mag_dm2=1 fall=1
meas ac low_phase_dm2 find phase_dm2 at=10k
meas ac cross_cm2 when mag_cm2=1 fall=1
meas ac cross_phase_cm2 find phase_cm2 when mag_cm2=1 fall=1
meas ac low_phase_cm2 find phase_cm2 at=10k
meas ac low_gain1 find mag_dm1 at=10k
meas ac low_gain_cm1 find mag_cm1 at=10k
meas ac low_gain2 find mag_dm2 at=10k
meas ac low_gain_cm2 find mag_cm2 at=10k
let pm1_deg = 180 + cross_phase_dm1 - 360*floor(low_phase_dm1/360 + 0.5)
let pm_cm1_deg = 180 + cross_phase_cm1 - 360*floor(low_phase_cm1/360 + 0.5)
let pm2_deg = 180 + cross_phase_dm2 - 360*floor(low_phase_dm2/360 + 0.5)
let pm_cm2_deg = 180 + cross_phase_cm2 - 360*floor(low_phase_cm2/360 + 0.5)
let ugf1_mhz = cross1/1e6
let ugf_cm1_mhz = cross_cm1/1e6
let ugf2_mhz = cross2/1e6
let ugf_cm2_mhz = cross_cm2/1e6
let gain1_db = db(low_gain1)
let gain_cm1_db = db(low_gain_cm1)
let gain2_db = db(low_gain2)
let gain_cm2_db = db(low_gain_cm2)
print pm1_deg pm_cm1_deg pm2_deg pm_cm2_deg
print ugf1_mhz ugf_cm1_mhz ugf2_mhz ugf_cm2_mhz
print gain1_db gain_cm1_db gain2_db gain_cm2_db
.endc
.end
