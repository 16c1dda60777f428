.subckt clockgen clk p1 p1b p2 p2b p1d p1db p2d p2db vdd vss

* input buffer
XM1 ckb clk vss vss sg13_lv_nmos w=0.3u l=0.13u  ; input buffer, light load on the bench clock
XM2 ckb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XM3 ck ckb vss vss sg13_lv_nmos w=0.6u l=0.13u
XM4 ck ckb vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* cross-coupled nor pair, fed back from the loaded delayed phases
XM5 n1 ckb vss vss sg13_lv_nmos w=0.4u l=0.13u  ; nor of clk and the other loaded delayed phase, so phases never overlap
XM6 n1 p2d vss vss sg13_lv_nmos w=0.4u l=0.13u
XM7 n1s ckb vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XM8 n1 p2d n1s vdd sg13_lv_pmos w=1.6u l=0.13u
XM9 n2 ck vss vss sg13_lv_nmos w=0.4u l=0.13u
XM10 n2 p1d vss vss sg13_lv_nmos w=0.4u l=0.13u
XM11 n2s ck vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XM12 n2 p1d n2s vdd sg13_lv_pmos w=1.6u l=0.13u

* phase 1 early chain
XM13 a1 n1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XM14 a1 n1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XM15 b1 a1 vss vss sg13_lv_nmos w=1.5u l=0.13u
XM16 b1 a1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XM17 c1 b1 vss vss sg13_lv_nmos w=1.5u l=0.13u
XM18 c1 b1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XM19 p1 c1 vss vss sg13_lv_nmos w=6u l=0.13u ng=4  ; driver, about 1 pF in under 1 ns at slow
XM20 p1 c1 vdd vdd sg13_lv_pmos w=14u l=0.13u ng=8  ; driver, wider pmos for equal edges
XM21 p1b b1 vss vss sg13_lv_nmos w=6u l=0.13u ng=4  ; complement one stage earlier
XM22 p1b b1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=8

* phase 1 delay, long channels give about 1 ns from p1 to p1d
* the stages carrying the p1d falling edge are narrower, so both edges see the same delay
XM23 g1 a1 vss vss sg13_lv_nmos w=0.25u l=0.95u  ; long channel sets about 1 ns of delay
XM24 g1 a1 vdd vdd sg13_lv_pmos w=0.6u l=0.95u
XM25 h1 g1 vss vss sg13_lv_nmos w=0.3u l=0.95u
XM26 h1 g1 vdd vdd sg13_lv_pmos w=0.5u l=0.95u
XM27 i1 h1 vss vss sg13_lv_nmos w=0.25u l=0.95u
XM28 i1 h1 vdd vdd sg13_lv_pmos w=0.6u l=0.95u
XM29 j1 i1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XM30 j1 i1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XM31 k1 j1 vss vss sg13_lv_nmos w=1.5u l=0.13u
XM32 k1 j1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XM33 m1 k1 vss vss sg13_lv_nmos w=1.5u l=0.13u
XM34 m1 k1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XM35 p1d m1 vss vss sg13_lv_nmos w=6u l=0.13u ng=4  ; driver, as p1
XM36 p1d m1 vdd vdd sg13_lv_pmos w=14u l=0.13u ng=8
XM37 p1db k1 vss vss sg13_lv_nmos w=6u l=0.13u ng=4
XM38 p1db k1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=8

* phase 2 early chain
XM39 a2 n2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XM40 a2 n2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XM41 b2 a2 vss vss sg13_lv_nmos w=1.5u l=0.13u
XM42 b2 a2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XM43 c2 b2 vss vss sg13_lv_nmos w=1.5u l=0.13u
XM44 c2 b2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XM45 p2 c2 vss vss sg13_lv_nmos w=6u l=0.13u ng=4  ; driver, as p1
XM46 p2 c2 vdd vdd sg13_lv_pmos w=14u l=0.13u ng=8
XM47 p2b b2 vss vss sg13_lv_nmos w=6u l=0.13u ng=4
XM48 p2b b2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=8

* phase 2 delay, as phase 1
XM49 g2 a2 vss vss sg13_lv_nmos w=0.25u l=0.95u  ; long channel sets about 1 ns of delay
XM50 g2 a2 vdd vdd sg13_lv_pmos w=0.6u l=0.95u
XM51 h2 g2 vss vss sg13_lv_nmos w=0.3u l=0.95u
XM52 h2 g2 vdd vdd sg13_lv_pmos w=0.5u l=0.95u
XM53 i2 h2 vss vss sg13_lv_nmos w=0.25u l=0.95u
XM54 i2 h2 vdd vdd sg13_lv_pmos w=0.6u l=0.95u
XM55 j2 i2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XM56 j2 i2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XM57 k2 j2 vss vss sg13_lv_nmos w=1.5u l=0.13u
XM58 k2 j2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XM59 m2 k2 vss vss sg13_lv_nmos w=1.5u l=0.13u
XM60 m2 k2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XM61 p2d m2 vss vss sg13_lv_nmos w=6u l=0.13u ng=4  ; driver, as p1
XM62 p2d m2 vdd vdd sg13_lv_pmos w=14u l=0.13u ng=8
XM63 p2db k2 vss vss sg13_lv_nmos w=6u l=0.13u ng=4
XM64 p2db k2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=8

* wire loads on the driver inputs, estimated
C1 b1 vss 5f
C2 c1 vss 5f
C3 k1 vss 5f
C4 m1 vss 5f
C5 b2 vss 5f
C6 c2 vss 5f
C7 k2 vss 5f
C8 m2 vss 5f

.ends
