.subckt sc2 o1p o1n refp refn f2p f2n p1 p2 p1d p2d p2db ainp ainn aoutp aoutn vdd vss

* sampling capacitors, wired straight to opamp1's outputs
XCs2p s2p o1p cap_cmim w=18.26u l=18.26u  ; cs2, 0.5 pF, vdd is its high reference in phase 1
XCs2n s2n o1n cap_cmim w=18.26u l=18.26u

* common-mode removal, cs2/2 swung from vdd to vss
XCcmp s2p cmp cap_cmim w=12.9u l=12.9u  ; c_cm2, 0.25 pF
XCcmn s2n cmn cap_cmim w=12.9u l=12.9u
XMc1 cmp p2db vdd vdd sg13_lv_pmos w=2u l=0.13u  ; to vdd in phase 2
XMc2 cmn p2db vdd vdd sg13_lv_pmos w=2u l=0.13u
XMc3 cmp p1d vss vss sg13_lv_nmos w=1u l=0.13u  ; to vss in phase 1
XMc4 cmn p1d vss vss sg13_lv_nmos w=1u l=0.13u

* feedback capacitors in halves
XCf2pa s2p fap cap_cmim w=12.9u l=12.9u  ; cfb2 half, 0.25 pF
XCf2pb s2p fbp cap_cmim w=12.9u l=12.9u
XCf2na s2n fan cap_cmim w=12.9u l=12.9u
XCf2nb s2n fbn cap_cmim w=12.9u l=12.9u

* dac switches, phase 2: d high takes the p side to refn and the n side to refp
XMd1 fap f2p refn vss sg13_lv_nmos w=3u l=0.5u  ; 3 kohm at 0.5 V cold, tau 0.8 ns
XMd2 fap f2n refp vss sg13_lv_nmos w=3u l=0.5u
XMd3 fbp f2p refn vss sg13_lv_nmos w=3u l=0.5u
XMd4 fbp f2n refp vss sg13_lv_nmos w=3u l=0.5u
XMd5 fan f2p refp vss sg13_lv_nmos w=3u l=0.5u
XMd6 fan f2n refn vss sg13_lv_nmos w=3u l=0.5u
XMd7 fbn f2p refp vss sg13_lv_nmos w=3u l=0.5u
XMd8 fbn f2n refn vss sg13_lv_nmos w=3u l=0.5u

* halves return to refp and refn in phase 1
XMd9 fap p1d refp vss sg13_lv_nmos w=3u l=0.5u
XMd10 fbp p1d refn vss sg13_lv_nmos w=3u l=0.5u
XMd11 fan p1d refp vss sg13_lv_nmos w=3u l=0.5u
XMd12 fbn p1d refn vss sg13_lv_nmos w=3u l=0.5u

* summing-side switches
XMg1 s2p p2 vss vss sg13_lv_nmos w=3u l=0.13u  ; bottom plate, opens before opamp1 lets go of its output
XMg2 s2n p2 vss vss sg13_lv_nmos w=3u l=0.13u
XMt1 s2p p1 ainn vss sg13_lv_nmos w=3u l=0.13u
XMt2 s2n p1 ainp vss sg13_lv_nmos w=3u l=0.13u

* integrating capacitors
XCi2p ainn aoutp cap_cmim w=25.82u l=25.82u  ; cint2, 1 pF
XCi2n ainp aoutn cap_cmim w=25.82u l=25.82u

* estimated wire loads
Cws2p s2p vss 15f
Cws2n s2n vss 15f
Cwap ainp vss 10f
Cwan ainn vss 10f
Cw1 fap vss 5f
Cw2 fbp vss 5f
Cw3 fan vss 5f
Cw4 fbn vss 5f
Cw5 cmp vss 5f
Cw6 cmn vss 5f
.ends sc2
