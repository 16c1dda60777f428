.subckt fblogic q qb p1d p2 p2b p2d f1p f1n f2p f2n bitstream vdd vss

* sr latch, d set by q and reset by qb
XM1 d qb vss vss sg13_lv_nmos w=0.3u l=0.13u  ; minimum nor latch, loads are a few gates
XM2 d db vss vss sg13_lv_nmos w=0.3u l=0.13u
XM3 ds qb vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XM4 d db ds vdd sg13_lv_pmos w=0.8u l=0.13u
XM5 db q vss vss sg13_lv_nmos w=0.3u l=0.13u
XM6 db d vss vss sg13_lv_nmos w=0.3u l=0.13u
XM7 dbs q vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XM8 db d dbs vdd sg13_lv_pmos w=0.8u l=0.13u

* half-delay latch, transparent while p2 is high. The clocked devices sit at
* the rails and the data devices at m: p2b rises one inverter before p2 falls,
* and with the clocked devices at m, m shared its charge with a discharged kn
* and took the kick of p2 while both clocked inverters were off, which turned
* a held 0 into a 1 in the integrator deck's supply-step run at tt.
XM9 ms p2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; clocked inverter, minimum
XM10 m d ms vdd sg13_lv_pmos w=0.6u l=0.13u
XM11 m d mn vss sg13_lv_nmos w=0.3u l=0.13u
XM12 mn p2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XM13 d1 m vss vss sg13_lv_nmos w=0.3u l=0.13u
XM14 d1 m vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XM15 ks p2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; keeper, minimum
XM16 m d1 ks vdd sg13_lv_pmos w=0.3u l=0.13u
XM17 m d1 kn vss sg13_lv_nmos w=0.3u l=0.13u
XM18 kn p2b vss vss sg13_lv_nmos w=0.3u l=0.13u
XM19 d1b d1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XM20 d1b d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* first dac decode, f1p = p1d and d1, f1n = p1d and not d1
XM21 a1p p1d a1ps vss sg13_lv_nmos w=0.8u l=0.13u
XM22 a1ps d1 vss vss sg13_lv_nmos w=0.8u l=0.13u
XM23 a1p p1d vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XM24 a1p d1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XM25 f1p a1p vss vss sg13_lv_nmos w=1.5u l=0.13u  ; driver for about 0.3 pF of switch gates
XM26 f1p a1p vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XM27 a1n p1d a1ns vss sg13_lv_nmos w=0.8u l=0.13u
XM28 a1ns d1b vss vss sg13_lv_nmos w=0.8u l=0.13u
XM29 a1n p1d vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XM30 a1n d1b vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XM31 f1n a1n vss vss sg13_lv_nmos w=1.5u l=0.13u  ; driver, as f1p
XM32 f1n a1n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2

* second dac decode, each output interlocked on the other so they never overlap
XM33 a2p p2d a2ps vss sg13_lv_nmos w=0.6u l=0.13u
XM34 a2ps d a2pt vss sg13_lv_nmos w=0.6u l=0.13u
XM35 a2pt f2nb vss vss sg13_lv_nmos w=0.6u l=0.13u
XM36 a2p p2d vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XM37 a2p d vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XM38 a2p f2nb vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XM39 f2p a2p vss vss sg13_lv_nmos w=0.6u l=0.13u  ; driver for about 0.1 pF
XM40 f2p a2p vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XM41 a2n p2d a2ns vss sg13_lv_nmos w=0.6u l=0.13u
XM42 a2ns db a2nt vss sg13_lv_nmos w=0.6u l=0.13u
XM43 a2nt f2pb vss vss sg13_lv_nmos w=0.6u l=0.13u
XM44 a2n p2d vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XM45 a2n db vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XM46 a2n f2pb vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XM47 f2n a2n vss vss sg13_lv_nmos w=0.6u l=0.13u  ; driver, as f2p
XM48 f2n a2n vdd vdd sg13_lv_pmos w=1.2u l=0.13u
* interlock inverters switch low, so one output rises only once the other is well down
XM49 f2pb f2p vss vss sg13_lv_nmos w=0.6u l=0.13u
XM50 f2pb f2p vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XM51 f2nb f2n vss vss sg13_lv_nmos w=0.6u l=0.13u
XM52 f2nb f2n vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* bitstream buffer
XM53 bitstream db vss vss sg13_lv_nmos w=0.5u l=0.13u  ; drives the decimator input, 50 fF
XM54 bitstream db vdd vdd sg13_lv_pmos w=1u l=0.13u

* wire loads, estimated
C1 d vss 5f
C2 db vss 5f
C3 d1 vss 3f
C4 d1b vss 3f

.ends
