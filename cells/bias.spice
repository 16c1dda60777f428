.subckt bias vdd vss iop1 iop2 icmp

* pmos mirror, low-voltage cascode
XM1 pmid_a vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=2  ; 3.4 uA in weak inversion, 0.15 V across it
XM2 vbnc vbpc pmid_a vdd sg13_lv_pmos w=16u l=1u ng=2  ; cascode, same density as xm1
XM3 pmid_b vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=2  ; matches xm1
XM4 vbp vbpc pmid_b vdd sg13_lv_pmos w=16u l=1u ng=2  ; matches xm2
XR1 vbp vbpc vss rppd w=1u l=160u b=0  ; cascode gate 0.14 V below vbp at 3.4 uA

* nmos pair, low-voltage cascode
XR2 vbnc vbn vss rppd w=1u l=170u b=0  ; sets about 0.16 V across xm6
XM5 vbn vbnc nmid_a vss sg13_lv_nmos w=4u l=2u ng=1  ; cascode of xm6
XM6 nmid_a vbn vss vss sg13_lv_nmos w=4u l=4u ng=1  ; unit device, long for matching
XM7 vbpc vbnc nmid_b vss sg13_lv_nmos w=16u l=2u ng=4  ; cascode, holds the drain of xm8 against vdd
XM8 nmid_b vbn nsrc vss sg13_lv_nmos w=16u l=4u ng=4  ; four units of xm6
XR3 nsrc vss vss rppd w=1u l=92u b=0  ; 24 kohm, 10 uA outputs at tt

* outputs, three times the core branch
XM9 pmid_1 vbp vdd vdd sg13_lv_pmos w=48u l=2u ng=6  ; six units of xm1
XM10 iop1 vbpc pmid_1 vdd sg13_lv_pmos w=48u l=1u ng=6  ; cascode, holds 10 uA up to vdd - 0.3 V
XM11 pmid_2 vbp vdd vdd sg13_lv_pmos w=48u l=2u ng=6  ; as xm9
XM12 iop2 vbpc pmid_2 vdd sg13_lv_pmos w=48u l=1u ng=6  ; as xm10
XM13 pmid_3 vbp vdd vdd sg13_lv_pmos w=48u l=2u ng=6  ; as xm9
XM14 icmp vbpc pmid_3 vdd sg13_lv_pmos w=48u l=1u ng=6  ; as xm10

* start-up
* start sits high whenever vbn is dead, whatever the supply slope, so xm17
* pulls vbp down until the core carries current
XM15 start vbn vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1  ; weak pull-up, 0.16 uA at tt once started
XM16 start vbn vss vss sg13_lv_nmos w=1u l=1u ng=1  ; turns start low once vbn rises
XM17 vbp start vss vss sg13_lv_nmos w=0.5u l=1u ng=1  ; kick, off at the few mV left on start

* wire load estimates
C1 vbp vss 20f
C2 vbpc vss 20f
C3 vbn vss 10f
C4 vbnc vss 10f

.ends
