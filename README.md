# kapmod

kapmod is a second-order, single-loop, fully differential switched op-amp
sigma-delta modulator for the readout chip of a digital MEMS microphone, in
IHP SG13G2. It converts a 16 kHz band to a one-bit stream at 8.192 MHz
(oversampling ratio 256) from a single 1.08 to 1.32 V supply over -20 to 85 C.
Start-up offset calibration trims the first integrator through a 6-bit
capacitive DAC.

The loop uses the modified switched op-amp technique. Each op-amp is switched
off outside its integrating phase and its outputs are then pulled to VDD, so no
switch sits at an op-amp output. The op-amp input common mode is VSS and the
output common mode is VDD/2. Each integrator has a half delay, and the
coefficients are Boser-Wooley (0.5 for input and feedback into the first
integrator, 0.5 for the interstage and feedback gains into the second).

## Block diagram

```
 inp,inn --> sc1 --> opamp1 --> sc2 --> opamp2 --> comparator --> fblogic --> bitstream
 refp,refn -> ^      (phase 2)   ^      (phase 1)   (decides at     |  (SR latch, half-delay
 trimdac ---> |                  |                   end of phase 1) |   latch, DAC decode)
              +----- DAC1 <------+------ DAC2 <----------------------+
 clk --> clockgen --> p1, p2, p1d, p2d and complements    bias --> opamp1, opamp2, comparator
```

| Cell | Function |
|---|---|
| clockgen | non-overlapping phases p1, p2 and delayed p1d, p2d with complements |
| bias | self-biased constant-gm reference with rppd and start-up, three 10 uA outputs |
| opamp1, opamp2 | folded-cascode two-stage switched op-amps with switched-capacitor CMFB; opamp1 is drawn with a common-centroid input pair |
| sc1 | first integrator network: 3 pF sampling, 3 pF DAC, 6 pF integrating capacitors, calibration input |
| trimdac | 6-bit trim into the first integrator's summing nodes, 0.355 mV a code |
| sc2 | second integrator network: 0.5 pF sampling and DAC, 0.25 pF common-mode removal, 1 pF integrating |
| comparator | preamplifier and regenerative latch with return-to-zero outputs |
| fblogic | SR latch, half-delay latch and DAC decode |
| kapmod | top level |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | analog in | common mode 0.25 V, full scale +-0.5 V differential |
| refp, refn | analog in | 0.5 V and 0 V from the bench, full scale |
| clk | digital in | 8.192 MHz, 50 % duty, phase 1 while high |
| trim0 to trim5 | digital in | trim code k adds -(k - 32) LSB to the input, LSB 0.355 mV |
| cal_short | digital in | high for calibration: both sides sample inp, so the differential input is zero and every sampling half swings as in operation |
| bitstream | digital out | 1 = positive, valid from the phase 2 edge after each decision |

## Results

Both op-amps changed in revision 47448eb: their input pairs' bulk is at
vdd and their cascode gates come from a temperature-flat bias, so the input
pairs stay in saturation with fast transistors at 85 C, and opamp1's output
common mode is centred on VDD/2 (design notes, Input pairs out of saturation
with fast transistors at 85 C). Revision 4bc931d gave opamp1's common-mode
refresh switch its PMOS half, because at cold some mismatch samples refreshed
the sense node by only a part of its error each clock, and made the modulator
deck run a stopped transient once more at reltol 5e-5 (design notes,
Common-mode refresh switch of opamp1 at ss, 1.08 V, -20 C and Modulator
bench stopped at cold, +0.3 of full scale). At ff and 85 C with bcs
passives the sndr bench on the working tree of revision 47448eb read
80.89 dB at 1.08 V and 81.75 dB at 1.32 V on the model with thermal noise
only (crossings, results); the crossings have not been run again on
revision 4bc931d.

The first op-amp is drawn (`layout/opamp1.py`) and extracted with its
capacitances only. Every bench that holds opamp1 (settling, stability, psrr,
trim, the modulator and the characterisation) simulates that extracted
netlist, and the other cells are schematics with estimated wire loads. The transistor figures come from
ngspice with the kit's corner models, in the clean-clone CI run named below.
The rows marked model come from the real-number model with the block
figures that the characterisation decks measure at the same corner, in the
same CI run. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 85 C),
cold (ss, 1.08 V, -20 C) and fast (ff, 1.32 V, -20 C).

| Row | Limit | tt | slow | cold | fast | Netlist | Bench |
|---|---|---|---|---|---|---|---|
| first integrator settling to 0.1 % (ns) | at most 55 | 32.7 | 33.1 | 41.0 | 28.1 | extracted | settling |
| output common mode left at the end of phase 2 (mV) |  | 4.0 | 11.9 | 6.1 | 1.1 | extracted | settling |
| opamp1 phase margin (deg) | at least 55 | 72.0 | 75.9 | 81.8 | 68.9 | extracted | stability |
| opamp1 CMFB phase margin (deg) | at least 55 | 104.0 | 104.7 | 105.4 | 103.5 | extracted | stability |
| opamp2 phase margin (deg) | at least 55 | 72.4 | 77.5 | 78.9 | 68.8 | schematic | stability |
| opamp2 CMFB phase margin (deg) | at least 55 | 105.8 | 106.6 | 106.5 | 105.5 | schematic | stability |
| opamp1 alone, phase margin (deg) | at least 55 | 72.0 | 75.9 | 81.8 | 68.9 | extracted | loop |
| supply tone at opamp1's output, below its level on VDD (dB) | at least 50 | 70.5 | 72.4 | 65.1 | 72.6 | extracted | psrr |
| the same, 20 mismatch samples at tt (dB) | at least 50 | 49.0 to 81.4 (missed, sample 16) |  |  |  | extracted | psrr |
| null pair of the same bench (dB) | at least 70 at tt | 75.4 |  |  |  | extracted | psrr |
| fraction of ones at +0.3 of full scale | 0.63 to 0.67 | 0.652 | 0.648 | 0.648 | 0.648 | extracted | modulator |
| fraction of ones at -0.3 of full scale | 0.33 to 0.37 | 0.352 | 0.352 | 0.352 | 0.352 | extracted | modulator |
| total power at +0.3 of full scale (mW) | at most 0.8 at tt | 0.624 | 0.539 | 0.410 | 0.741 | extracted | modulator |
| bias start-up, 10 us and 1 ms ramps (us) | at most 5 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | schematic | startup |
| bias start from the zero-current state (us) | at most 5 | 0.86 | 0.95 | 0.90 | 0.79 | schematic | startup |
| offset before calibration, largest of 20 mismatch samples (mV) |  | 7.22 | 7.01 | 8.37 | 7.35 | extracted | trim |
| offset after calibration, largest of 20 mismatch samples (mV) | at most 0.5 | 0.221 | 0.197 | 0.206 | 0.195 | extracted, code searched on the model | trim |
| calibration bench failures | 0 | no value: stopped at the bench's 10 minutes after 64 of 86 cases, none with an error |  |  | RTL and model | calibration |
| unknown outputs after reset | 0 | no value: the same run stopped first |  |  |  | RTL | calibration |
| setup slack, slow and fast with 5 % derate (ns) | at least 0 | 45.6 |  |  |  | routed | flow |
| hold slack, slow and fast with 5 % derate (ns) | at least 0 | 0.121 |  |  |  | routed | flow |
| detailed-route violations | 0 | 0 |  |  |  | routed | flow |
| peak SNDR in 16 kHz (dB) | at least 80 | 84.02 | 82.11 | 84.85 | 84.02 | model, thermal noise only | sndr |
| amplitude of the peak (dBFS) |  | -2 | -3 | -2 | -2 | model | sndr |
| peak SNDR, stretch (dB) | at least 90, stretch | 84.02 | 82.11 | 84.85 | 84.02 | model, thermal noise only | sndr |
| ripple spur, 10 mV of 1 kHz (dBFS) | at most -80, stretch | -97.90 | -100.38 | -101.93 | -99.64 | model | sndr |
| model against transistors, fraction of ones at +0.3 of full scale | at most 0.02 | 0 | 0.00391 | 0 | 0 | model and extracted | modulator |
| the same at -0.3 of full scale | at most 0.02 | 0.00391 | 0 | 0 | 0 | model and extracted | modulator |

The figures are from the clean-clone CI run of revision 4bc931d (`make
test`, which runs `signoff run` on `signoff/kapmod.toml` and then
`signoff/opamp1.toml`). It ended SIGNOFF FAIL for kapmod, so its opamp1 run
did not start: the supply rejection across mismatch read 48.99 dB in sample
16 at tt against 50 dB (listed in `signoff/pending`), and the calibration
bench stopped at its 10-minute time-out after 64 of its 86 cases, none with
an error (6.2 minutes in the run of revision 876fff3; every bench of this run
took 1.5 to 2 times as long, bench times below). The time-out is now 20
minutes, on a revision no CI run has ended on yet. The opamp1 row (loop)
comes from `signoff run signoff/opamp1.toml` on the cells of revision
4bc931d, SIGNOFF PASS. The model's rows come from the same CI run: the
sndr bench and the modulator bench's post each run the
characterisation decks at their corner, on the schematic cells with the
extracted opamp1, and then the model. The sndr bench takes its peak only
over amplitudes at which neither integrator passes the swing that the
characterisation measured. The modulator's post prints model_error only
where both integrators' per-clock increments in the transistor run follow
the model's equations within the measured block errors. The trim bench reads
the offset of the first integrator in transistors, in operation, before
calibration and at the code that the calibration logic searched on the model
with the offset and trim step measured in calibration; it runs in the 20
mismatch samples of every corner, and no search saturated. The psrr bench
steps the supply by 110 mV over eight clocks in place of the 10 kHz tone's
first clocks. Its null pair read 75.4 dB in this run, 2.8 to 10.3 dB above the
figures at the four corners, so the higher figures show a rejection above
about 70 dB rather than an exact value (design notes). The model integrates
each integrator's measured loss against level, which lowered the peak by 0.7
to 1.0 dB at tt, slow and fast in the run of revision 876fff3. The 90 dB
stretch row is missed by 5.15 to 7.89 dB and is listed in
`signoff/pending`. The datasheet
(doc/datasheet.rst) gives the margins and the offsets of every sample.

The comparator's decision window and the sampling switches are judged at
the crossings of the supply, temperature and process ranges
(`make crossings`, recorded in doc/crossings.rst), and not in CI.

## Sign-off

The project needs `signoff`, the sign-off command of this machine, as well as
ngspice 45, KLayout with the IHP SG13G2 kit under `$PDK_ROOT`, Magic,
Netgen, Icarus Verilog, Yosys, OpenROAD and OpenROAD-flow-scripts under
`$FLOW_HOME`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in `signoff/pending`, a row
each with its reason.

The test command is

```
make test
```

It builds the Python environment, runs the measurement tests, draws
opamp1's layout from its script, prints `signoff/pending` and then runs
`signoff run` on each
configuration in `signoff/`: `kapmod.toml` (kind models, every row of the
specification) and `opamp1.toml` (kind analog, DRC, LVS, extraction and the
drawn op-amp's phase margin). `.ci/run` installs what it needs and calls it.

| Target | What it does |
|---|---|
| `make` | the modulator at +0.3 of full scale at tt, printing the fraction of ones |
| `make sim BENCH=settling CORNER=slow` | one bench at one corner |
| `make layout` | build/gds/opamp1.gds from `layout/opamp1.py` |
| `make layout-png` | doc/opamp1_layout.png from the built layout |
| `make crossings` | each block's shortest bench at the crossings of the ranges, outside CI |
| `make calibration` | the calibration logic's self-checking bench and reset test around the model |
| `make flow` | the calibration logic through the kit's OpenROAD flow, with its slacks and route violations |
| `make characterise CORNER=tt` | the model's parameters from the characterisation decks at one corner |
| `make sndr CORNER=tt` | the sndr bench of `signoff run` at one corner: characterisation, the model's SNDR sweep and ripple spur |
| `make tone` | the whole modulator at tt at zero input with a 10 kHz, 0.1 V tone on VDD, and the same run without the tone, outside CI (about an hour on two cores) |
| `make plots` | the datasheet's plots from the run folders of `make test` |

## Bench times

Each bench runs one ngspice process on one core, and `signoff run` spreads
the runs over the machine's cores. The times below are from the clean-clone
CI run of revision 4bc931d on eight cores, read from the start and end of
each run folder. During its first 40 minutes up to eight other ngspice runs
shared the machine (a trim run at cold in 20 samples, a modulator run and a
scratch run), so the modulator, settling and stability times hold that load.
The sndr, calibration and flow runs came later, with no other runs beside
the CI's own, and still took 1.5 to 2 times their time in the run of revision
876fff3 (in brackets), with the same model and logic.

| Bench | Runs in `signoff run` | Time a run | Core-minutes |
|---|---|---|---|
| modulator, with its post (characterisation, per-clock check, model) | 8 (four corners, +-0.3 of full scale) | 47.2 to 50.6 min (24.8 to 27.0) | 390 |
| trim | 80 (20 mismatch samples at each of the four corners) | 1.4 to 5.5 min (0.8 to 3.6) | 167 |
| psrr | 25 (four corners, 20 mismatch samples at tt, the null pair at tt) | 5.7 to 10.9 min (3.8 to 5.1) | 173 |
| sndr (characterisation and the model's sweep) | 4, and 4 more for the planted circuit fault | 7.9 to 8.4 min (4.0 to 4.2) | 33, and the fault's |
| settling | 4 | 2.7 to 3.0 min (2.0 to 2.1) | 12 |
| stability | 4 | 0.6 to 0.8 min (0.4 to 0.5) | 3 |
| startup | 8 (four corners, two ramps), and 8 more for the planted start-up fault | under 0.2 min | 1 |
| calibration | 1, and 1 more for the planted logic fault | stopped at 9.8 min, its time-out (6.2) | 10 |
| flow | 1 | 3.6 min (2.3) | 4 |
| loop, DRC, LVS and extraction of opamp1, with its planted fault | 4 | not run in CI (1.2 min by hand) | 1 |

That is about 792 core-minutes before the planted faults, against about 468
in the run of revision 876fff3, above the 480 that leave room on eight cores
and the aim of 240 (`run_cost` in `signoff/pending`). Its `signoff run` of
kapmod took 104 minutes of spec checks and 15 of planted faults, and the
whole `.ci/run` 121 minutes, above the 120 minutes of CI. Four scratch
ngspice runs also shared its planted-fault stage, so without the other runs
it would have been shorter, by an amount that was not measured. The characterisation inside each sndr run
took 4.9 to 5.2 minutes (integrator deck 220 to 256 s), against 3 asked. The
calibration bench runs the model, which integrates each integrator's loss in
four passes a clock. The modulator's own time is the open step (design
notes, rows left open).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a cell |
| benches | ngspice bench decks |
| kapmod | Python measurement code, the model's characterisation driver and bench scripts |
| model | real-number SystemVerilog model of the modulator and its SNDR testbench |
| rtl | calibration logic in SystemVerilog |
| flow | OpenROAD-flow-scripts configuration, constraints and the flow script |
| layout | klayout.db script of the drawn first op-amp and its picture |
| signoff | configurations, locked limits and the pending list |
| tests | tests of the measurement code, with their inputs in tests/cases, and planted faults in tests/faults |
| doc | design review, design notes, crossings and the layout picture |
