kapmod trim, first integrator drift in calibration and in operation around the trim search
.include corner.sp

* The header's reltol 1e-4 is loosened as in the characterisation's integrator
* deck. A run that stops short is repeated at reltol 5e-4 and then at 1e-4, and
* each repeat is printed. rshunt gives the dynamic nodes of the clock and
* feedback logic a level while the supply ramps.
.option reltol=1e-3 trtol=25 rshunt=1e12

.param tck=122.0703125n
.param tramp=1u
* clocks start after vdd is in range and the bias has started, as in the
* integrator deck. At cold opamp1's output common mode rises from about 0.29 V
* at clock 0 and in mismatch samples still moves up to 5 mV a clock over
* clocks 12 to 16, so the first counted clock is 21.
.param tclk0={10*tck + 1n}
.param warm=21
.param clocks=4
.param tmax=1.9n
.param code_step=8
.param op32={warm}
.param cal32={warm + clocks}
.param cal40={warm + 2*clocks}
* one more clock in calibration at the stepped code, so the search stops
* after a whole cycle of it has ended and before the searched code is set
.param opcode={warm + 3*clocks + 1}
.param tchange={-tck/2 + 8n}
.param tsearch={tclk0 + (opcode - 1)*tck + tck/2 + 2n}
.param tend={tclk0 + (opcode + clocks)*tck + tck/4 + 5n}
.csparam tgrid={tck/4}
.csparam tsearch={tsearch}
.csparam tend={tend}
.csparam tmax={tmax}

* supply
Vsupply vramp 0 PWL(0 0 {tramp} {vdd})
Rsupply vramp vdd 0.5

* reference and the input at its common mode
Vrefp refp_s 0 0.5
Rrefp refp_s refp 20
Vrefn refn_s 0 0
Rrefn refn_s refn 20
Vcm inp_s 0 0.25
Rinp inp_s inp 200
Rinn inp_s inn 200
Vclk clk_s 0 PULSE(0 {vdd} {tclk0} 0.5n 0.5n {tck/2 - 0.5n} {tck})
Rclk clk_s clk 100

* calibration from the start, as the logic holds it from reset, then operation
* at code 32, calibration again for the search and operation at the searched
* code. Every change falls 8 ns into the phase 2 before its clock.
Vhigh high_s 0 PWL(0 0 {tramp} {vdd})
Vcalmode calmode 0 PWL(0 1 {tclk0 + op32*tck + tchange} 1 {tclk0 + op32*tck + tchange + 1n} 0
+ {tclk0 + cal32*tck + tchange} 0 {tclk0 + cal32*tck + tchange + 1n} 1
+ {tclk0 + opcode*tck + tchange} 1 {tclk0 + opcode*tck + tchange + 1n} 0)
Bcal cal_s 0 V = v(high_s)*v(calmode)
Rcal cal_s cal_short 1k

* trim code 32, then 32 + code_step for the second calibration segment, and
* from clock opcode the search's code, set on the vcode sources by alter
* before the run resumes
Vstepped stepped 0 PWL(0 0 {tclk0 + cal40*tck + tchange} 0 {tclk0 + cal40*tck + tchange + 1n} 1)
Vchosen chosen 0 PWL(0 0 {tclk0 + opcode*tck + tchange} 0 {tclk0 + opcode*tck + tchange + 1n} 1)
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcode3 code3 0 0
Vcode4 code4 0 0
Vcode5 code5 0 1
.param step0={code_step - 2*floor(code_step/2)}
.param step1={floor(code_step/2) - 2*floor(code_step/4)}
.param step2={floor(code_step/4) - 2*floor(code_step/8)}
.param step3={floor(code_step/8) - 2*floor(code_step/16)}
.param step4={floor(code_step/16) - 2*floor(code_step/32)}
Bt0 t0_s 0 V = v(high_s)*((1 - v(chosen))*{step0}*v(stepped) + v(chosen)*v(code0))
Bt1 t1_s 0 V = v(high_s)*((1 - v(chosen))*{step1}*v(stepped) + v(chosen)*v(code1))
Bt2 t2_s 0 V = v(high_s)*((1 - v(chosen))*{step2}*v(stepped) + v(chosen)*v(code2))
Bt3 t3_s 0 V = v(high_s)*((1 - v(chosen))*{step3}*v(stepped) + v(chosen)*v(code3))
Bt4 t4_s 0 V = v(high_s)*((1 - v(chosen))*{step4}*v(stepped) + v(chosen)*v(code4))
Bt5 t5_s 0 V = v(high_s)*((1 - v(chosen)) + v(chosen)*v(code5))
Rt0 t0_s trim0 1k
Rt1 t1_s trim1 1k
Rt2 t2_s trim2 1k
Rt3 t3_s trim3 1k
Rt4 t4_s trim4 1k
Rt5 t5_s trim5 1k

* comparator decisions as return-to-zero outputs, reset while p1b is low. The
* decision of clock k is the bit of both integrators in clock k + 1, so the
* bits run 1, 0, 0, 1 from clock 0 and keep the first integrator centred.
Vdec0 decision dec1 PWL(0 1 {tclk0 + tck/4} 1 {tclk0 + tck/4 + 1n} 0)
Vdec1 dec1 0 PULSE(0 1 {tclk0 + 2*tck + tck/4} 1n 1n {2*tck - 1n} {4*tck})
Bq q_s 0 V = v(p1b)*v(decision)
Bqb qb_s 0 V = v(p1b)*(1 - v(decision))
Rq q_s q 5k  ; output inverter of the comparator
Rqb qb_s qb 5k
Clat p1b 0 10f  ; comparator latch gates

* first integrator with its clocks, bias, trim and feedback logic, loaded by the second
Xclk clk p1 p1b p2 p2b p1d p1db p2d p2db vdd 0 clockgen
Xbias vdd 0 iop1 iop2 icmp bias
Xsc1 inp inn refp refn cal_short f1p f1n p1 p2 p1d p1db p2d sp sn a1p a1n o1p o1n vdd 0 sc1
Xtrim trim0 trim1 trim2 trim3 trim4 trim5 refp refn p1d p2d sp sn vdd 0 trimdac
Xop1 a1p a1n o1p o1n p2d p2db iop1 vdd 0 opamp1
Xsc2 o1p o1n refp refn f2p f2n p1 p2 p1d p2d p2db a2p a2n o2p o2n vdd 0 sc2
Xop2 a2p a2n o2p o2n p1d p1db iop2 vdd 0 opamp2
Xfb q qb p1d p2 p2b p2d f1p f1n f2p f2n bitstream vdd 0 fblogic
XMcmp icmp icmp 0 0 sg13_lv_nmos w=6u l=1u ng=2  ; comparator bias diode
Cco2p o2p 0 20f  ; comparator input
Cco2n o2n 0 20f
Cbit bitstream 0 50f  ; decimator input

.control
set num_threads=1
echo "search_at = $&tsearch"
echo "trim_end = $&tend"
save v(clk) v(o1p) v(o1n) v(vdd) v(refp) v(refn) v(f1p) v(f1n) v(cal_short)
save v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(o2p) v(o2n)

* up to the search. A run that stops short is repeated at reltol 5e-4 and
* then at 1e-4.
set tight = 0
stop when time > $&tsearch
tran $&tgrid $&tend 0 $&tmax
let reached = time[length(time) - 1]
if reached < tsearch
  echo "repeat: run stopped at $&reached s before the search, repeated at reltol 5e-4"
  option reltol=5e-4
  set tight = 1
  tran $&tgrid $&tend 0 $&tmax
  let reached = time[length(time) - 1]
  if reached < tsearch
    echo "repeat: run stopped at $&reached s at reltol 5e-4 before the search, repeated at reltol 1e-4"
    option reltol=1e-4
    set tight = 2
    tran $&tgrid $&tend 0 $&tmax
  end
end
wrdata trim_search.txt v(clk) v(o1p) v(o1n) v(vdd) v(refp) v(refn) v(f1p) v(f1n) v(cal_short) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(o2p) v(o2n)

* the search, by the bench's own script, prints the code alone
let code = `sh trim_search.sh`
echo "searched_code = $&code"
let bit0 = code - 2*floor(code/2)
let bit1 = floor(code/2) - 2*floor(code/4)
let bit2 = floor(code/4) - 2*floor(code/8)
let bit3 = floor(code/8) - 2*floor(code/16)
let bit4 = floor(code/16) - 2*floor(code/32)
let bit5 = floor(code/32)
alter vcode0 dc = $&bit0
alter vcode1 dc = $&bit1
alter vcode2 dc = $&bit2
alter vcode3 dc = $&bit3
alter vcode4 dc = $&bit4
alter vcode5 dc = $&bit5

* operation at the chosen code. A resumed run that stops short is run again
* from the start with the code already set.
delete all
resume
let reached = time[length(time) - 1]
if reached < tend - 1n
  echo "repeat: resumed run stopped at $&reached s, run again from the start at reltol 1e-4"
  option reltol=1e-4
  tran $&tgrid $&tend 0 $&tmax
end
wrdata trim_run.txt v(clk) v(o1p) v(o1n) v(vdd) v(refp) v(refn) v(f1p) v(f1n) v(cal_short) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(o2p) v(o2n)
.endc
.end
