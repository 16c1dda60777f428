.subckt sc1 inp inn refp refn cal_short f1p f1n p1 p2 p1d p1db p2d sp sn ainp ainn aoutp aoutn vdd vss

* sampling gates. While cal_short is high the n halves sample inp instead of
* inn, so the differential input is zero and every half still swings between
* the input and its own reference, carrying the charge of its mismatch as in
* operation.
XMcal1 calb cal_short vdd vdd sg13_lv_pmos w=1u l=0.13u  ; inverter, drives two gates
XMcal2 calb cal_short vss vss sg13_lv_nmos w=0.5u l=0.13u
XMsp1 sps p1db vdd vdd sg13_lv_pmos w=4u l=0.13u  ; p sample = p1d, sized as the nor pull-up in series
XMsp2 sps p1db vss vss sg13_lv_nmos w=2u l=0.13u
XMs1a ns1 p1db vdd vdd sg13_lv_pmos w=8u l=0.13u  ; n sample from inn = p1d and not cal, two 10u gates
XMs1b s1 cal_short ns1 vdd sg13_lv_pmos w=8u l=0.13u
XMs1c s1 p1db vss vss sg13_lv_nmos w=2u l=0.13u
XMs1d s1 cal_short vss vss sg13_lv_nmos w=2u l=0.13u
XMs0a ns0 p1db vdd vdd sg13_lv_pmos w=4u l=0.13u  ; n sample from inp = p1d and cal, two 10u gates, slow is fine
XMs0b s0 calb ns0 vdd sg13_lv_pmos w=4u l=0.13u
XMs0c s0 p1db vss vss sg13_lv_nmos w=1u l=0.13u
XMs0d s0 calb vss vss sg13_lv_nmos w=1u l=0.13u

* input sampling capacitors, each side split in halves returned to refp and refn
XCs1pa sp csap cap_cmim w=31.62u l=31.62u  ; cs1 half, 1.5 pF
XCs1pb sp csbp cap_cmim w=31.62u l=31.62u
XCs1na sn csan cap_cmim w=31.62u l=31.62u
XCs1nb sn csbn cap_cmim w=31.62u l=31.62u

* input switches, long channel so they conduct at 0.55 V on a 1.08 V gate at -20 C
XMi1 csap sps inp vss sg13_lv_nmos w=10u l=0.5u  ; about 1 kohm at 0.55 V cold, tau 1.5 ns
XMi2 csbp sps inp vss sg13_lv_nmos w=10u l=0.5u
XMi3 csan s1 inn vss sg13_lv_nmos w=10u l=0.5u
XMi4 csbn s1 inn vss sg13_lv_nmos w=10u l=0.5u
XMc3 csan s0 inp vss sg13_lv_nmos w=10u l=0.5u  ; calibration, sized as xmi3
XMc4 csbn s0 inp vss sg13_lv_nmos w=10u l=0.5u

* phase 2 returns of the input halves
XMr1 csap p2d refp vss sg13_lv_nmos w=10u l=0.5u  ; in series with the integrating loop, keep r well under 1/gm
XMr3 csbp p2d refn vss sg13_lv_nmos w=10u l=0.5u
XMr5 csan p2d refp vss sg13_lv_nmos w=10u l=0.5u
XMr7 csbn p2d refn vss sg13_lv_nmos w=10u l=0.5u

* feedback capacitors
XCf1pa sp cfap cap_cmim w=31.62u l=31.62u  ; cfb1 half, 1.5 pF
XCf1pb sp cfbp cap_cmim w=31.62u l=31.62u
XCf1na sn cfan cap_cmim w=31.62u l=31.62u
XCf1nb sn cfbn cap_cmim w=31.62u l=31.62u

* dac switches, phase 1: d1 high takes the p side to refn and the n side to refp
XMd1 cfap f1p refn vss sg13_lv_nmos w=10u l=0.5u
XMd2 cfap f1n refp vss sg13_lv_nmos w=10u l=0.5u
XMd3 cfbp f1p refn vss sg13_lv_nmos w=10u l=0.5u
XMd4 cfbp f1n refp vss sg13_lv_nmos w=10u l=0.5u
XMd5 cfan f1p refp vss sg13_lv_nmos w=10u l=0.5u
XMd6 cfan f1n refn vss sg13_lv_nmos w=10u l=0.5u
XMd7 cfbn f1p refp vss sg13_lv_nmos w=10u l=0.5u
XMd8 cfbn f1n refn vss sg13_lv_nmos w=10u l=0.5u

* dac halves return to refp and refn in phase 2
XMd9 cfap p2d refp vss sg13_lv_nmos w=10u l=0.5u
XMd10 cfbp p2d refn vss sg13_lv_nmos w=10u l=0.5u
XMd11 cfan p2d refp vss sg13_lv_nmos w=10u l=0.5u
XMd12 cfbn p2d refn vss sg13_lv_nmos w=10u l=0.5u

* summing-side switches at vss
XMg1 sp p1 vss vss sg13_lv_nmos w=10u l=0.13u  ; bottom plate, opens first, 70 ohm
XMg2 sn p1 vss vss sg13_lv_nmos w=10u l=0.13u
XMt1 sp p2 ainn vss sg13_lv_nmos w=10u l=0.13u  ; to the op-amp, 0.45 ns with 6.3 pF
XMt2 sn p2 ainp vss sg13_lv_nmos w=10u l=0.13u

* integrating capacitors, top plate on the virtual ground
XCi1p ainn aoutp cap_cmim w=63.25u l=63.25u  ; cint1, 6 pF
XCi1n ainp aoutn cap_cmim w=63.25u l=63.25u

* estimated wire loads
Cwsp sp vss 40f
Cwsn sn vss 40f
Cwap ainp vss 20f
Cwan ainn vss 20f
Cw1 csap vss 10f
Cw2 csbp vss 10f
Cw3 csan vss 10f
Cw4 csbn vss 10f
Cw5 cfap vss 10f
Cw6 cfbp vss 10f
Cw7 cfan vss 10f
Cw8 cfbn vss 10f
.ends sc1
