.subckt opamp2 inp inn outp outn on onb ibias vdd vss

* bias
* every mirror pair shares its finger width and length, because the load
* current is a difference of two mirrored currents and narrow-width effects
* would move it over corners
XMB1 ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u  ; terminates the 10 uA
XMB2 pbias ibias vss vss sg13_lv_nmos w=0.5u l=0.5u  ; 2.6 uA into the pmos reference
XMB3 pbias pbias vdd vdd sg13_lv_pmos w=2u l=2u  ; pmos reference diode, unit finger
XMB4 ncasc pbias vdd vdd sg13_lv_pmos w=1u l=2u  ; 1.3 uA for the cascode gate
XMB5 ncasc ncasc cbot vss sg13_lv_nmos w=0.4u l=0.3u  ; cascode replica
XMB10 cbot cbot vss vss sg13_lv_nmos w=8u l=8u  ; level diode near its temperature-flat current, as in opamp1, folding nodes at 0.25 to 0.32 V
XMB6 cmref pbias vdd vdd sg13_lv_pmos w=2u l=2u  ; 2.6 uA for the cm reference
XMB7 cmref cmref vss vss sg13_lv_nmos w=1u l=1u  ; cm reference diode, unit finger of xm14
XMB8 nbias pbias vdd vdd sg13_lv_pmos w=2u l=2u  ; sink reference, unit finger of xm3
XMB9 nrep nbias vss vss sg13_lv_nmos w=1u l=1u  ; sink reference, unit finger of xm8
XMB11 nbias ncasc nrep vss sg13_lv_nmos w=0.6u l=0.3u  ; holds xmb9 at the folding-node vds

* input stage
XM3 tail pbias vdd vdd sg13_lv_pmos w=18u l=2u ng=9  ; tail, 23 uA at tt
XM1 fold_p inp tail vdd sg13_lv_pmos w=24u l=0.5u ng=4  ; input pair, 0.21 mS at tt, bulk at vdd as in opamp1
XM2 fold_n inn tail vdd sg13_lv_pmos w=24u l=0.5u ng=4
XM8 fold_p nbias vss vss sg13_lv_nmos w=8u l=1u ng=8  ; sink, 22 uA
XM9 fold_n nbias vss vss sg13_lv_nmos w=8u l=1u ng=8
XM10 mid_p ncasc fold_p vss sg13_lv_nmos w=4u l=0.3u  ; cascode
XM11 mid_n ncasc fold_n vss sg13_lv_nmos w=4u l=0.3u
XM4 mid_p mid_p vdd vdd sg13_lv_pmos w=2u l=0.5u  ; diode load, sets the first-stage cm
XM5 mid_n mid_n vdd vdd sg13_lv_pmos w=2u l=0.5u
XM6 mid_p mid_n vdd vdd sg13_lv_pmos w=1.84u l=0.5u  ; cross load at 0.92 of the diode
XM7 mid_n mid_p vdd vdd sg13_lv_pmos w=1.84u l=0.5u

* output stage
XM12 outp mid_p vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4  ; 21 uA, unit finger of the loads
XM13 outn mid_n vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
XM14 outp cmgate sink_p vss sg13_lv_nmos w=15u l=1u ng=15  ; cm-controlled sink, finger count centres the output cm
XM15 outn cmgate sink_n vss sg13_lv_nmos w=15u l=1u ng=15
XM16 sink_p on vss vss sg13_lv_nmos w=5u l=0.13u  ; cuts the output stage when off
XM17 sink_n on vss vss sg13_lv_nmos w=5u l=0.13u
XM18 outp on vdd vdd sg13_lv_pmos w=1u l=0.13u  ; pull-up when off
XM19 outn on vdd vdd sg13_lv_pmos w=1u l=0.13u

* compensation
XC1 comp_p outp cap_cmim w=14.1u l=14.1u  ; 0.3 pF to the folding node
XC2 comp_n outn cap_cmim w=14.1u l=14.1u
XM20 comp_p on fold_p vss sg13_lv_nmos w=1u l=0.13u  ; opens when off, so the capacitor keeps its charge
XM21 comp_n on fold_n vss sg13_lv_nmos w=1u l=0.13u
XM22 mid_p onb mid_n vss sg13_lv_nmos w=0.5u l=0.13u  ; shorts the first-stage outputs when off
XM23 mid_p on mid_n vdd sg13_lv_pmos w=0.5u l=0.13u

* common-mode feedback, as in opamp1
XC3 cmsense outp cap_cmim w=8.2u l=8.2u  ; cm sense, 0.1 pF
XC4 cmsense outn cap_cmim w=8.2u l=8.2u
XC5 cmsense cmtop cap_cmim w=8.2u l=8.2u  ; equal to one sense capacitor for vdd/2
XM24 cmtop onb vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; reference plate driver
XM25 cmtop onb vss vss sg13_lv_nmos w=0.5u l=0.13u
XM26 cmsense onb cmref vss sg13_lv_nmos w=0.3u l=0.13u  ; refresh switch
XR1 cmsense cmgate vss rppd w=1u l=2u b=0  ; series gate resistor, break point of the cm loop for the stability testbench

* wire load estimates
Cw1 mid_p vss 5f
Cw2 mid_n vss 5f
Cw3 fold_p vss 5f
Cw4 fold_n vss 5f
Cw5 cmsense vss 3f
Cw6 cmgate vss 5f

.ends opamp2
