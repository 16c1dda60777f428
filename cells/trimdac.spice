.subckt trimdac trim0 trim1 trim2 trim3 trim4 trim5 refp refn p1d p2d sp sn vdd vss

* code bank on the n summing node: a set bit swings its units from refp to refn
XCb0 sn tb0 cap_cmim w=1.14u l=1.14u  ; smallest mim, 2.13 fF, 0.355 mV at the input through 0.5 V
XCb1 sn tb1 trimdac_u2
XCb2 sn tb2 trimdac_u4
XCb3 sn tb3 trimdac_u8
XCb4 sn tb4 trimdac_u16
XCb5 sn tb5 trimdac_u32

* fixed bank on the p summing node, so that code 32 adds nothing
XCf sp tf trimdac_u32
XMf1 tf p1d refp vss sg13_lv_nmos w=1u l=0.5u
XMf2 tf p2d refn vss sg13_lv_nmos w=1u l=0.5u

* dummies balance the two summing nodes at 63 units each
XCd1 sp refn cap_cmim w=1.14u l=1.14u
XCd2 sp refn trimdac_u2
XCd3 sp refn trimdac_u4
XCd4 sp refn trimdac_u8
XCd5 sp refn trimdac_u16

* bit switches: refp through p1d and the bit in series, refn in phase 2 or while the bit is clear
XB0 tb0 trim0 refp refn p1d p2d vdd vss trimdac_bit
XB1 tb1 trim1 refp refn p1d p2d vdd vss trimdac_bit
XB2 tb2 trim2 refp refn p1d p2d vdd vss trimdac_bit
XB3 tb3 trim3 refp refn p1d p2d vdd vss trimdac_bit
XB4 tb4 trim4 refp refn p1d p2d vdd vss trimdac_bit
XB5 tb5 trim5 refp refn p1d p2d vdd vss trimdac_bit

* estimated wire loads
Cwsp sp vss 15f
Cwsn sn vss 15f
.ends trimdac

.subckt trimdac_bit plate bit refp refn p1d p2d vdd vss
XMi1 bitb bit vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMi2 bitb bit vss vss sg13_lv_nmos w=0.5u l=0.13u
XMa1 mid p1d refp vss sg13_lv_nmos w=1u l=0.5u  ; 68 fF at most, tau under 1 ns at cold
XMa2 plate bit mid vss sg13_lv_nmos w=1u l=0.5u
XMb1 plate p2d refn vss sg13_lv_nmos w=1u l=0.5u
XMb2 plate bitb refn vss sg13_lv_nmos w=1u l=0.5u
.ends trimdac_bit

.subckt trimdac_u2 top bottom
XC1 top bottom cap_cmim w=1.14u l=1.14u
XC2 top bottom cap_cmim w=1.14u l=1.14u
.ends trimdac_u2

.subckt trimdac_u4 top bottom
XA top bottom trimdac_u2
XB top bottom trimdac_u2
.ends trimdac_u4

.subckt trimdac_u8 top bottom
XA top bottom trimdac_u4
XB top bottom trimdac_u4
.ends trimdac_u8

.subckt trimdac_u16 top bottom
XA top bottom trimdac_u8
XB top bottom trimdac_u8
.ends trimdac_u16

.subckt trimdac_u32 top bottom
XA top bottom trimdac_u16
XB top bottom trimdac_u16
.ends trimdac_u32
