kapmod characterisation, both integrators with dac bits from fblogic and known inputs
.include integrators.cir

* The quiet run and the supply step run share every clock before the step.
* The run pauses a quarter period before the step starts, writes what it has,
* and saves a snapshot of the simulation there (snsave). Both runs then load
* that snapshot with the circuit (snload), alter Vstep's last level, to zero
* for the quiet run and to the step for the step run, and run on to their
* ends; so both restart from the snapshot in the same way, and they stay the
* same to the last digit until the step starts. The driver copies
* integrators.cir and writes tolerance.sp into the run folder, so that every
* load of the circuit reads the same files. A run that stops short repeats
* the pair from the start at the next tolerance, reltol 5e-4 and then the
* header's 1e-4, through tolerance.sp, and each repeat is printed.

.control
set num_threads=1
echo "quiet_end = $&tend"
echo "step_end = $&tstep_end"
let tolerances = vector(3)
let tolerances[0] = 1e-3
let tolerances[1] = 5e-4
let tolerances[2] = 1e-4
let level = 0
let done = 0
while done = 0
  if level > 0
    let tol = tolerances[level]
    echo ".option reltol=$&tol" > tolerance.sp
    remcirc
    delete all
    source integrators.cir
  end
  save v(clk) v(o1p) v(o1n) v(o2p) v(o2n) v(vdd) v(inp) v(inn) v(refp) v(refn)
  save v(f1p) v(f1n) v(f2p) v(f2n) v(trim4) v(opin1) v(a1p) v(opin2) v(a2p) v(icmp)
  stop when time > $&tsnap
  tran $&tgrid $&tend 0 $&tmax
  let reached = time[length(time) - 1]
  let failed = 0
  if reached < tsnap
    echo "repeat: quiet run stopped at $&reached s, before the snapshot"
    let failed = 1
  else
    wrdata integrators_prefix.txt v(clk) v(o1p) v(o1n) v(o2p) v(o2n) v(vdd) v(inp) v(inn) v(refp) v(refn) v(f1p) v(f1n) v(f2p) v(f2n) v(trim4) v(opin1) v(a1p) v(opin2) v(a2p) v(icmp)
    snsave snapshot.bin
    echo "snapshot = $&reached"
    * the quiet run: the snapshot loaded, the step's level altered to zero
    remcirc
    delete all
    snload integrators.cir snapshot.bin
    save v(clk) v(o1p) v(o1n) v(o2p) v(o2n) v(vdd) v(inp) v(inn) v(refp) v(refn)
    save v(f1p) v(f1n) v(f2p) v(f2n) v(trim4) v(opin1) v(a1p) v(opin2) v(a2p) v(icmp)
    alter @vstep[pwl] = [ 0 0 $&ttone 0 $&ttop 0 ]
    resume
    let reached = time[length(time) - 1]
    if reached < tend - 1n
      echo "repeat: quiet run stopped at $&reached s"
      let failed = 1
    else
      wrdata integrators_quiet.txt v(clk) v(o1p) v(o1n) v(o2p) v(o2n) v(vdd) v(inp) v(inn) v(refp) v(refn) v(f1p) v(f1n) v(f2p) v(f2n) v(trim4) v(opin1) v(a1p) v(opin2) v(a2p) v(icmp)
      * the step run: the same snapshot, the step's level altered to the step
      remcirc
      delete all
      snload integrators.cir snapshot.bin
      save v(clk) v(o1p) v(o1n) v(o2p) v(o2n) v(vdd) v(inp) v(inn) v(refp) v(refn)
      save v(f1p) v(f1n) v(f2p) v(f2n) v(trim4) v(opin1) v(a1p) v(opin2) v(a2p) v(icmp)
      alter @vstep[pwl] = [ 0 0 $&ttone 0 $&ttop $&stepv ]
      stop when time > $&tstep_end
      resume
      let reached = time[length(time) - 1]
      if reached < tstep_end
        echo "repeat: supply step run stopped at $&reached s"
        let failed = 1
      else
        wrdata integrators_step.txt v(clk) v(o1p) v(o1n) v(o2p) v(o2n) v(vdd) v(inp) v(inn) v(refp) v(refn) v(f1p) v(f1n) v(f2p) v(f2n) v(trim4) v(opin1) v(a1p) v(opin2) v(a2p) v(icmp)
        let done = 1
      end
    end
  end
  if failed = 1
    let level = level + 1
    if level > 2
      echo "the pair stopped short at every tolerance"
      quit 1
    end
    let tol = tolerances[level]
    echo "repeat: the pair again from the start at reltol $&tol"
  end
end
.endc
.end
