.subckt opamp1 inp inn outp outn on onb ibias vdd vss

* bias
XMB1 ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u  ; terminates the 10 uA, 0.36 to 0.45 V over corners
XMB2 pbias ibias vss vss sg13_lv_nmos w=1u l=0.5u  ; 5 uA into the pmos reference
XMB3 pbias pbias vdd vdd sg13_lv_pmos w=2u l=1u  ; pmos reference diode
XMB4 ncasc pbias vdd vdd sg13_lv_pmos w=1u l=1u  ; 2.5 uA for the cascode gate
XMB5 ncasc ncasc cbot vss sg13_lv_nmos w=1.6u l=0.3u  ; cascode replica at the current density of xm10
XMB10 cbot cbot vss vss sg13_lv_nmos w=15u l=8u ng=3  ; level diode near its temperature-flat current, so the folding nodes sit at 0.26 to 0.30 V over corners
XMB6 cmref pbias vdd vdd sg13_lv_pmos w=1u l=1u  ; 2.5 uA for the cm reference
XMB7 cmref cmref vss vss sg13_lv_nmos w=0.64u l=1u  ; width centres the output cm on vdd/2
XMB8 nbias pbias vdd vdd sg13_lv_pmos w=2u l=1u  ; sink reference, same vds as the tail
XMB9 nbias nbias vss vss sg13_lv_nmos w=2u l=1u  ; sink reference diode

* input stage
* the sinks are referred to the pmos reference, as the tail is, so their
* difference (the load current) tracks over corners
XM3 tail pbias vdd vdd sg13_lv_pmos w=38u l=1u ng=10  ; tail, 97 uA at tt
XM1 fold_p inp tail vdd sg13_lv_pmos w=96u l=0.5u ng=12  ; input pair, 0.85 mS at tt, 48 um2 for offset; bulk at vdd, whose body effect lifts the tail 0.1 V and keeps the pair out of triode
XM2 fold_n inn tail vdd sg13_lv_pmos w=96u l=0.5u ng=12
XM8 fold_p nbias vss vss sg13_lv_nmos w=24u l=1u ng=4  ; sink, 77 uA, 24 um2 for offset
XM9 fold_n nbias vss vss sg13_lv_nmos w=24u l=1u ng=4
XM10 mid_p ncasc fold_p vss sg13_lv_nmos w=16u l=0.3u ng=4  ; cascode, wide so the compensation node stays low impedance
XM11 mid_n ncasc fold_n vss sg13_lv_nmos w=16u l=0.3u ng=4
XM4 mid_p mid_p vdd vdd sg13_lv_pmos w=7u l=0.5u ng=2  ; diode load, sets the first-stage cm
XM5 mid_n mid_n vdd vdd sg13_lv_pmos w=7u l=0.5u ng=2
XM6 mid_p mid_n vdd vdd sg13_lv_pmos w=6.4u l=0.5u ng=2  ; cross load at 0.92 of the diode, stays positive under mismatch
XM7 mid_n mid_p vdd vdd sg13_lv_pmos w=6.4u l=0.5u ng=2

* output stage
XM12 outp mid_p vdd vdd sg13_lv_pmos w=49u l=0.5u ng=14  ; 100 uA, same fingers as the loads
XM13 outn mid_n vdd vdd sg13_lv_pmos w=49u l=0.5u ng=14
XM14 outp cmgate sink_p vss sg13_lv_nmos w=30u l=1u ng=6  ; cm-controlled sink, long for output resistance
XM15 outn cmgate sink_n vss sg13_lv_nmos w=30u l=1u ng=6
XM16 sink_p on vss vss sg13_lv_nmos w=20u l=0.13u ng=4  ; cuts the output stage when off, 10 mV drop when on
XM17 sink_n on vss vss sg13_lv_nmos w=20u l=0.13u ng=4
XM18 outp on vdd vdd sg13_lv_pmos w=4u l=0.13u  ; pull-up when off
XM19 outn on vdd vdd sg13_lv_pmos w=4u l=0.13u

* compensation
XC1 comp_p outp cap_cmim w=31.6u l=31.6u  ; 1.5 pF to the folding node
XC2 comp_n outn cap_cmim w=31.6u l=31.6u
XM20 comp_p on fold_p vss sg13_lv_nmos w=4u l=0.13u  ; opens when off, so the capacitor keeps its charge
XM21 comp_n on fold_n vss sg13_lv_nmos w=4u l=0.13u
XM22 mid_p onb mid_n vss sg13_lv_nmos w=1u l=0.13u  ; shorts the first-stage outputs when off
XM23 mid_p on mid_n vdd sg13_lv_pmos w=1u l=0.13u

* common-mode feedback
* the cm loop closes on the output sinks only, because a cm signal fed into a
* first-stage current source passes both inverting stages and returns with
* the wrong sign. The first stage holds its own cm with its diode loads.
* When off, cmsense is held at cmref with the outputs at vdd and cmtop at
* vss. When on, cmtop goes to vdd, so cmsense is back at cmref exactly when
* the output cm is vdd/2, and it tracks the supply.
XC3 cmsense outp cap_cmim w=18.3u l=18.3u  ; cm sense, 0.5 pF
XC4 cmsense outn cap_cmim w=18.3u l=18.3u
XC5 cmsense cmtop cap_cmim w=18.3u l=18.3u  ; equal to one sense capacitor for vdd/2
XM24 cmtop onb vdd vdd sg13_lv_pmos w=1u l=0.13u  ; reference plate driver
XM25 cmtop onb vss vss sg13_lv_nmos w=1u l=0.13u
XM26 cmsense onb cmref vss sg13_lv_nmos w=0.5u l=0.13u  ; refresh switch, small for little injection
XM27 cmsense on cmref vdd sg13_lv_pmos w=4u l=0.13u  ; its pmos half: cmref sits 0.45 V up at ss, 1.08 V, -20 C, where the nmos alone is near threshold
XR1 cmsense cmgate vss rppd w=1u l=2u b=0  ; series gate resistor, break point of the cm loop for the stability testbench

.ends opamp1
