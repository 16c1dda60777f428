.subckt kapmod inp inn refp refn clk trim0 trim1 trim2 trim3 trim4 trim5 cal_short bitstream vdd vss

* clocks and bias
Xclk clk p1 p1b p2 p2b p1d p1db p2d p2db vdd vss clockgen
Xbias vdd vss iop1 iop2 icmp bias

* first integrator, on in phase 2
Xsc1 inp inn refp refn cal_short f1p f1n p1 p2 p1d p1db p2d sp sn a1p a1n o1p o1n vdd vss sc1
Xtrim trim0 trim1 trim2 trim3 trim4 trim5 refp refn p1d p2d sp sn vdd vss trimdac
Xop1 a1p a1n o1p o1n p2d p2db iop1 vdd vss opamp1

* second integrator, on in phase 1
Xsc2 o1p o1n refp refn f2p f2n p1 p2 p1d p2d p2db a2p a2n o2p o2n vdd vss sc2
Xop2 a2p a2n o2p o2n p1d p1db iop2 vdd vss opamp2

* quantizer and feedback
Xcmp o2p o2n p1b p1 q qb icmp vdd vss comparator
Xfb q qb p1d p2 p2b p2d f1p f1n f2p f2n bitstream vdd vss fblogic

* estimated wire loads of the top-level routing
Cwp1 p1 vss 60f
Cwp2 p2 vss 60f
Cwp1d p1d vss 80f
Cwp2d p2d vss 80f
Cwp1b p1b vss 20f
Cwp2b p2b vss 20f
Cwp1db p1db vss 30f
Cwp2db p2db vss 30f
Cwf1p f1p vss 40f
Cwf1n f1n vss 40f
Cwf2p f2p vss 20f
Cwf2n f2n vss 20f
Cwo1p o1p vss 40f
Cwo1n o1n vss 40f
Cwo2p o2p vss 20f
Cwo2n o2n vss 20f
Cwi1 iop1 vss 20f
Cwi2 iop2 vss 20f
Cwi3 icmp vss 20f
.ends kapmod
