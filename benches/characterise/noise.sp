kapmod characterisation, first integrator noise in each phase
.include corner.sp
.include ../../cells/bias.spice
.include ../../cells/sc1.spice
.include ../../cells/trimdac.spice
.include ../../cells/sc2.spice
.include ../../cells/opamp2.spice

.param rdc=1e6
.csparam vdd={vdd}

Vsupply vsrc 0 {vdd}
Rsupply vsrc vdd 0.5

* reference and shorted input at the common mode
Vrefp refp_s 0 0.5
Rrefp refp_s refp 20
Vrefn refn_s 0 0
Rrefn refn_s refn 20
Vcm inp_s 0 0.25 ac 1
Rinp inp_s inp 200
Rinn inp_s inn 200
Rcal 0 cal_short 1k

* static phases through 100 ohm, phase 2 first
Vp1 p1_s 0 0
Vp1d p1d_s 0 0
Vp1db p1db_s 0 {vdd}
Vp2 p2_s 0 {vdd}
Vp2d p2d_s 0 {vdd}
Vp2db p2db_s 0 0
Rp1 p1_s p1 100
Rp1d p1d_s p1d 100
Rp1db p1db_s p1db 100
Rp2 p2_s p2 100
Rp2d p2d_s p2d 100
Rp2db p2db_s p2db 100

* dac bits: f1 off in phase 2, d2 high
Vf1p f1p_s 0 0
Vf1n f1n_s 0 0
Vf2p f2p_s 0 {vdd}
Rf1p f1p_s f1p 100
Rf1n f1n_s f1n 100
Rf2p f2p_s f2p 100
Rf2n 0 f2n 100

* opamp2 stays off, as it is in phase 2, because it plays no part in the
* phase 1 sampling and its open cm loop stops the phase 1 operating point
Rop2on 0 op2on 100
Rop2onb vdd op2onb 100

* trim at code 32
Rt0 0 trim0 1k
Rt1 0 trim1 1k
Rt2 0 trim2 1k
Rt3 0 trim3 1k
Rt4 0 trim4 1k
Rt5 vdd trim5 1k

Xbias vdd 0 iop1 iop2 icmp bias
Xsc1 inp inn refp refn cal_short f1p f1n p1 p2 p1d p1db p2d sp sn a1p a1n o1p o1n vdd 0 sc1
Xtrim trim0 trim1 trim2 trim3 trim4 trim5 refp refn p1d p2d sp sn vdd 0 trimdac
Xop1 a1p a1n o1p o1n p2d p2db iop1 vdd 0 opamp1
Xsc2 o1p o1n refp refn f2p f2n p1 p2 p1d p2d p2db a2p a2n o2p o2n vdd 0 sc2
Xop2 a2p a2n o2p o2n op2on op2onb iop2 vdd 0 opamp2
XMcmp icmp icmp 0 0 sg13_lv_nmos w=6u l=1u ng=2  ; comparator bias diode
Cco2p o2p 0 20f  ; comparator input
Cco2n o2n 0 20f

* dc paths for what the switched circuit sets by charge: 1 mohm across each
* integrating capacitor and from each summing node to -vdd/2, which closes the
* differential loops at dc and puts the summing nodes near vss, where the
* switched circuit holds them. opamp1's cm sense node is driven through
* 1 mohm so that its output cm sits at vdd/2; the refresh switch overrides
* it in phase 1. The paths are noiseless, so they move the noise only below
* about 30 khz, under the band that is integrated.
Vsumming summing 0 {-vdd/2}
Rdcf1p a1n o1p {rdc} noisy=0
Rdcf1n a1p o1n {rdc} noisy=0
Rdci1p summing a1n {rdc} noisy=0
Rdci1n summing a1p {rdc} noisy=0
Rdcf2p a2n o2p {rdc} noisy=0
Rdcf2n a2p o2n {rdc} noisy=0
Rdci2p summing a2n {rdc} noisy=0
Rdci2n summing a2p {rdc} noisy=0
Bcm1 cm1 0 V = min(max(v(xop1.cmref) + 10*((v(o1p) + v(o1n))/2 - {vdd}/2), 0), {vdd})
Rcm1 cm1 xop1.cmsense {rdc} noisy=0

* charge left on cint1 in phase 2, and the charge sampled on cs1 and cfb1 in
* phase 1 referred to the input through cs1, all halves weighted 1/2
Bcint cint 0 V = v(o1p) - v(a1n) - v(o1n) + v(a1p)
Bsampled sampled 0 V = (4*v(sp) - v(xsc1.csap) - v(xsc1.csbp) - v(xsc1.cfap) - v(xsc1.cfbp)
+ - 4*v(sn) + v(xsc1.csan) + v(xsc1.csbn) + v(xsc1.cfan) + v(xsc1.cfbn))/2

.control
set num_threads=1
set vddv = $&vdd

* newton from zero ends in nan here, and gmin and source stepping fail too,
* so each operating point comes from a pseudo-transient of 100 us, about
* 16 time constants of the 1 mohm paths with cint1. A 1 us step gave the
* 100 ns step's noise to 1e-8 at all four corners in a third of the time,
* but with the op-amps' temperature-flat cascode bias it stopped at tt with a
* time step too small on vdd, so the step is 100 ns.
optran 0 0 0 100n 100u 0

* phase 2, opamp1 integrating
op
print v(o1p) v(o1n) v(a1p) v(a1n)
noise v(cint) vcm dec 20 100k 10g
setplot noise1
wrdata noise_phase2.txt onoise_spectrum

* phase 1, cs1 and cfb1 sampling
alter vp1 dc = $vddv
alter vp1d dc = $vddv
alter vp1db dc = 0
alter vp2 dc = 0
alter vp2d dc = 0
alter vp2db dc = $vddv
alter vf1p dc = $vddv
alter vf2p dc = 0
op
print v(sp) v(sn) v(xsc1.csap) v(xsc1.cfap)
noise v(sampled) vcm dec 20 100k 10g
setplot noise3
wrdata noise_phase1.txt onoise_spectrum
.endc
.end
