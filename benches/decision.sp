kapmod comparator decision against opamp2 turn-off, small second-integrator differences of both signs
.include ../cells/kapmod.spice

.param tck=122.0703125n
.param tramp=1u
.param tclk0=2u
.param nwarm=6
.param ntest=8
.param tedge=1n
.param tstop={tclk0 + (nwarm + ntest + 1)*tck + 5n}

* input steps in the middle of each phase 2, sampled at the end of the next phase 1
.param tin0={tclk0 + (nwarm - 2)*tck + 0.75*tck}
.param vin1=0
.param vin2=0
.param vin3=0
.param vin4=0
.param vin5=0
.param vin6=0
.param vin7=0
.param vin8=0

* supply ramp through the board and bond wire resistance
Vsupply vsrc 0 PWL(0 0 {tramp} {vdd})
Rsupply vsrc vdd 0.5

* refp equal to refn, so neither dac moves the integrators
Vrefp refp_s 0 0.25
Rrefp refp_s refp 20
Vrefn refn_s 0 0.25
Rrefn refn_s refn 20

* input steps, double-integrated into the chosen second-integrator differences
Vdiff din 0 PWL(0 0
+ {tin0} 0 {tin0 + tedge} {vin1}
+ {tin0 + tck} {vin1} {tin0 + tck + tedge} {vin2}
+ {tin0 + 2*tck} {vin2} {tin0 + 2*tck + tedge} {vin3}
+ {tin0 + 3*tck} {vin3} {tin0 + 3*tck + tedge} {vin4}
+ {tin0 + 4*tck} {vin4} {tin0 + 4*tck + tedge} {vin5}
+ {tin0 + 5*tck} {vin5} {tin0 + 5*tck + tedge} {vin6}
+ {tin0 + 6*tck} {vin6} {tin0 + 6*tck + tedge} {vin7}
+ {tin0 + 7*tck} {vin7} {tin0 + 7*tck + tedge} {vin8}
+ {tin0 + 8*tck} {vin8} {tin0 + 8*tck + tedge} 0)
Einp inp_s 0 VOL = {0.25 + 0.5*v(din)}
Rinp inp_s inp 200
Einn inn_s 0 VOL = {0.25 - 0.5*v(din)}
Rinn inn_s inn 200

* clock, trim at mid-code and calibration short off, as in the modulator testbench
Vclk clk_s 0 PULSE(0 {vdd} {tclk0} 0.5n 0.5n {tck/2 - 0.5n} {tck})
Rclk clk_s clk 100
Vhigh high_s 0 PWL(0 0 {tramp} {vdd})
Rt5 high_s trim5 1k
Rt4 0 trim4 1k
Rt3 0 trim3 1k
Rt2 0 trim2 1k
Rt1 0 trim1 1k
Rt0 0 trim0 1k
Rcal 0 cal_short 1k

Xdut inp inn refp refn clk trim0 trim1 trim2 trim3 trim4 trim5 cal_short bitstream vdd 0 kapmod
Cload bitstream 0 50f  ; decimator input

.tran 0.1n {tstop} 0 1n
.csparam tck={tck}
.csparam tclk0={tclk0}
.csparam nwarm={nwarm}
.csparam ntest={ntest}

.control
set num_threads=1
save v(vdd) v(xdut.p1b) v(xdut.p1d) v(xdut.p2) v(xdut.p2d) v(xdut.o2p) v(xdut.o2n) v(xdut.xfb.d) v(xdut.xfb.db) v(xdut.q) v(xdut.qb)

* chosen differences at the decisions, mV
setplot const
let target = vector(ntest)
let target[0] = 3
let target[1] = -3
let target[2] = 1
let target[3] = -1
let target[4] = 0.3
let target[5] = -0.3
let target[6] = 0.1
let target[7] = -0.1

* run with no input: the drift of the second integrator from the circuit's own offsets
run
let half = v(vdd)[length(time) - 1]/2
let vdiff = v(xdut.o2p) - v(xdut.o2n)
let drift = vector(ntest + 1)
let step = 0
while step < ntest + 1
  let clock = nwarm - 1 + step
  let tphase = tclk0 + clock*tck + tck/4
  meas tran tstrobe when v(xdut.p1b)=$&half rise=1 td=$&tphase
  meas tran atstrobe find vdiff at=$&tstrobe
  let drift[step] = atstrobe*1e3
  let step = step + 1
end

* inputs that add the chosen differences to the drift, through both integrators at 0.5 each
let response = vector(ntest + 1)
let step = 1
while step < ntest + 1
  let response[step] = target[step - 1] - drift[step]
  let step = step + 1
end
let first = vector(ntest)
let input = vector(ntest)
let held = 0
let step = 0
while step < ntest
  let after = step + 1
  let first[step] = 2*(response[after] - response[step])
  let input[step] = 2*(first[step] - held)*1e-3
  let held = first[step]
  let step = step + 1
end
let in1 = input[0]
let in2 = input[1]
let in3 = input[2]
let in4 = input[3]
let in5 = input[4]
let in6 = input[5]
let in7 = input[6]
let in8 = input[7]
alterparam vin1 = $&in1
alterparam vin2 = $&in2
alterparam vin3 = $&in3
alterparam vin4 = $&in4
alterparam vin5 = $&in5
alterparam vin6 = $&in6
alterparam vin7 = $&in7
alterparam vin8 = $&in8
reset
run

let supply = v(vdd)[length(time) - 1]
let half = supply/2
let vdiff = v(xdut.o2p) - v(xdut.o2n)
let dsplit = v(xdut.xfb.d) - v(xdut.xfb.db)

* each decision: strobe, turn-off, difference at the strobe, d and db when used
let seen = vector(ntest)
let right = vector(ntest)
let window = 1e3
let step = 0
while step < ntest
  let clock = nwarm + step
  let tphase = tclk0 + clock*tck + tck/4
  meas tran tstrobe when v(xdut.p1b)=$&half rise=1 td=$&tphase
  meas tran toff when v(xdut.p1d)=$&half fall=1 td=$&tphase
  meas tran tdac when v(xdut.p2d)=$&half rise=1 td=$&tstrobe
  meas tran tlatch when v(xdut.p2)=$&half fall=1 td=$&tstrobe
  let tread = tlatch - 0.2e-9
  meas tran atstrobe find vdiff at=$&tstrobe
  meas tran splitdac find dsplit at=$&tdac
  meas tran splitlatch find dsplit at=$&tread
  let seen[step] = atstrobe*1e3
  let open = (toff - tstrobe)*1e9
  if open < window
    let window = open
  end
  let wanted = target[step]
  let sign = 2*(seen[step] gt 0) - 1
  let decided = (splitdac*sign gt 0.8*supply)*(splitlatch*sign gt 0.8*supply)
  let right[step] = decided
  let shown = seen[step]
  let dvalue = splitlatch
  echo "decision at $&wanted mV: $&shown mV at the strobe, d - db $&dvalue V, right $&decided"
  let step = step + 1
end

* for each sign, the smallest difference decided right with every larger one right too
let smallest = 0
let missing = 0
let polarity = -1
while polarity < 2
  let wrongest = 0
  let step = 0
  while step < ntest
    let size = seen[step]*polarity
    if (size gt 0)*(right[step] eq 0)*(size gt wrongest)
      let wrongest = size
    end
    let step = step + 1
  end
  let best = 1e3
  let step = 0
  while step < ntest
    let size = seen[step]*polarity
    if (size gt wrongest)*(right[step] eq 1)*(size lt best)
      let best = size
    end
    let step = step + 1
  end
  if best = 1e3
    let missing = 1
  end
  if best > smallest
    let smallest = best
  end
  let polarity = polarity + 2
end

let window_ns = window
echo "window_ns = $&window_ns"
if missing > 0
  echo "min_decided_mv not printed: no difference of one sign was decided right above every wrong one"
else
  let min_decided_mv = smallest
  echo "min_decided_mv = $&min_decided_mv"
end
.endc
.end
