.subckt comparator inp inn lat latb q qb ibias vdd vss

* bias
XM1 ibias ibias vss vss sg13_lv_nmos w=6u l=1u ng=2  ; diode for the 10 uA from the bias cell
XM2 tail ibias vss vss sg13_lv_nmos w=12u l=1u ng=4  ; preamp tail, 20 uA from a 2:1 mirror, wide for low saturation voltage

* preamplifier
XM3 dp inp tail vss sg13_lv_nmos w=12u l=2u ng=4  ; input pair, long channel for 0.54 V common mode at cold
XM4 dn inn tail vss sg13_lv_nmos w=12u l=2u ng=4  ; input pair, matched to XM3
XR1 vdd dp vss rppd w=0.5u l=57u b=0  ; load, 30 kohm, gain about 4 at 0.3 V drop
XR2 vdd dn vss rppd w=0.5u l=57u b=0  ; load, matched to XR1

* regenerative latch
* latb is left unused because the latch and its reset devices all run from lat.
XM5 src lat vss vss sg13_lv_nmos w=4u l=0.13u ng=2  ; latch tail, clocked by lat
XM6 xs dn src vss sg13_lv_nmos w=4u l=0.2u ng=2  ; latch input, gate near vdd, area for offset
XM7 xr dp src vss sg13_lv_nmos w=4u l=0.2u ng=2  ; latch input, matched to XM6
XM8 sq sr xs vss sg13_lv_nmos w=2u l=0.13u ng=2  ; cross-coupled nmos, short for fast regeneration
XM9 sr sq xr vss sg13_lv_nmos w=2u l=0.13u ng=2  ; cross-coupled nmos
XM10 sq sr vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2  ; cross-coupled pmos
XM11 sr sq vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2  ; cross-coupled pmos
XM12 sq lat vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; reset of the outputs
XM13 sr lat vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; reset of the outputs
XM14 xs lat vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; reset of the inner nodes, clears memory between decisions
XM15 xr lat vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; reset of the inner nodes

* output inverters, low in reset
XM16 q sq vss vss sg13_lv_nmos w=0.5u l=0.13u
XM17 q sq vdd vdd sg13_lv_pmos w=1u l=0.13u
XM18 qb sr vss vss sg13_lv_nmos w=0.5u l=0.13u
XM19 qb sr vdd vdd sg13_lv_pmos w=1u l=0.13u

* wire loads, estimated
C1 dp vss 5f
C2 dn vss 5f
C3 sq vss 3f
C4 sr vss 3f

.ends
