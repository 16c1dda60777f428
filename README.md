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
common mode is centred on VDD/2 (design notes, input pairs out of saturation
with fast transistors at 85 C). No clean-clone CI run of the changed design
has ended yet, so the table below is still that of revision 876fff3, before
the change. The CI run of revision 47448eb, stopped after its modulator,
settling, stability and part of its psrr and startup runs, read at tt, slow,
cold and fast: settling 32.8, 33.0, 34.1 and 28.3 ns; opamp1's phase margin
71.9, 75.9, 81.8 and 68.9 deg; the supply tone 74.4, 65.7, 76.9 and 71.1 dB
below VDD (51.0 to 65.9 dB in the 8 of 20 mismatch samples at tt that ended);
fractions of ones of 0.648 to 0.652 at +0.3 and 0.348 to 0.352 at -0.3 of
full scale (cold at +0.3 did not end); power 0.623, 0.538 and 0.739 mW at tt, slow and fast. The sndr
bench on revision efa3a2e (`signoff sim signoff/kapmod.toml sndr --corner
CORNER`) read 84.36 dB at tt, 82.45 dB at slow and 85.39 dB at cold (noise
estimates 17.50, 17.00 and 14.89 uV in band); at fast it had not ended
after the bench's 20 minutes, on a machine shared with seven trim runs,
because its integrator deck repeated at reltol 5e-4 and 1e-4 after stops
with a time step too small. On the working tree of revision 47448eb, at
ff and 85 C with bcs passives, it read 80.89 dB at 1.08 V and 81.75 dB at
1.32 V (crossings, results), all on the model with
thermal noise only.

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
| first integrator settling to 0.1 % (ns) | at most 55 | 35.2 | 34.5 | 38.4 | 34.2 | extracted | settling |
| output common mode left at the end of phase 2 (mV) | | 4.3 | 11.1 | 8.5 | 1.5 | extracted | settling |
| opamp1 phase margin (deg) | at least 55 | 68.5 | 73.8 | 73.0 | 63.9 | extracted | stability |
| opamp1 CMFB phase margin (deg) | at least 55 | 104.2 | 104.9 | 105.2 | 103.7 | extracted | stability |
| opamp2 phase margin (deg) | at least 55 | 71.9 | 76.9 | 75.3 | 68.4 | schematic | stability |
| opamp2 CMFB phase margin (deg) | at least 55 | 105.6 | 106.3 | 105.1 | 105.4 | schematic | stability |
| opamp1 alone, phase margin (deg) | at least 55 | 68.5 | 73.8 | 73.0 | 63.9 | extracted | loop |
| supply tone at opamp1's output, below its level on VDD (dB) | at least 50 | 77.9 | 67.8 | 71.8 | 72.3 | extracted | psrr |
| the same, 20 mismatch samples at tt (dB) | at least 50 | 54.8 to 75.5 | | | | extracted | psrr |
| null pair of the same bench (dB) | at least 70 at tt | 86.3 | | | | extracted | psrr |
| fraction of ones at +0.3 of full scale | 0.63 to 0.67 | 0.648 | 0.648 | 0.648 | 0.648 | extracted | modulator |
| fraction of ones at -0.3 of full scale | 0.33 to 0.37 | 0.348 | 0.352 | 0.352 | 0.348 | extracted | modulator |
| total power at +0.3 of full scale (mW) | at most 0.8 at tt | 0.597 | 0.524 | 0.362 | 0.701 | extracted | modulator |
| bias start-up, 10 us and 1 ms ramps (us) | at most 5 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | schematic | startup |
| bias start from the zero-current state (us) | at most 5 | 0.86 | 0.95 | 0.90 | 0.79 | schematic | startup |
| offset before calibration, largest of 20 mismatch samples (mV) | | 6.44 | 6.62 | 6.53 | 6.34 | extracted | trim |
| offset after calibration, largest of 20 mismatch samples (mV) | at most 0.5 | 0.243 | 0.239 | 0.333 | 0.172 | extracted, code searched on the model | trim |
| calibration bench failures | 0 | 0 | | | | RTL and model | calibration |
| unknown outputs after reset | 0 | 0 | | | | RTL | calibration |
| setup slack, slow and fast with 5 % derate (ns) | at least 0 | 45.6 | | | | routed | flow |
| hold slack, slow and fast with 5 % derate (ns) | at least 0 | 0.121 | | | | routed | flow |
| detailed-route violations | 0 | 0 | | | | routed | flow |
| peak SNDR in 16 kHz (dB) | at least 80 | 82.95 | 82.58 | 85.42 | 83.76 | model, thermal noise only | sndr |
| amplitude of the peak (dBFS) | | -3 | -3 | -2 | -2 | model | sndr |
| peak SNDR, stretch (dB) | at least 90, stretch | 82.95 | 82.58 | 85.42 | 83.76 | model, thermal noise only | sndr |
| ripple spur, 10 mV of 1 kHz (dBFS) | at most -80, stretch | -98.54 | -100.66 | -101.86 | -98.39 | model | sndr |
| model against transistors, fraction of ones at +0.3 of full scale | at most 0.02 | 0 | 0 | 0 | 0 | model and extracted | modulator |
| the same at -0.3 of full scale | at most 0.02 | 0.004 | 0 | 0 | 0 | model and extracted | modulator |

The figures are from the clean-clone CI run of revision 876fff3 (`make
test`, which runs `signoff run` on `signoff/kapmod.toml` and
`signoff/opamp1.toml`); both ended SIGNOFF PASS. The model's rows come from
the same run: the sndr bench and the modulator bench's post each run the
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
first clocks. Its null pair read 86.3 dB in this run, 8 to 19 dB above the
figures at the four corners, so the higher figures show a rejection above
about 70 dB rather than an exact value (design notes). The model integrates
each integrator's measured loss against level, which lowers the peak by 0.7
to 1.0 dB at tt, slow and fast. The 90 dB stretch row is missed by 4.58 to
7.42 dB and is listed in `signoff/pending`. The datasheet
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
CI run of revision 876fff3 on eight cores with nothing else running, read
from the start and end of each run folder.

| Bench | Runs in `signoff run` | Time a run | Core-minutes |
|---|---|---|---|
| modulator, with its post (characterisation, per-clock check, model) | 8 (four corners, +-0.3 of full scale) | 24.8 to 27.0 min | 206 |
| trim | 80 (20 mismatch samples at each of the four corners) | 0.8 to 3.6 min | 101 |
| psrr | 25 (four corners, 20 mismatch samples at tt, the null pair at tt) | 3.8 to 5.1 min | 102 |
| sndr (characterisation and the model's sweep) | 4, and 4 more for the planted circuit fault | 4.0 to 4.2 min | 33 |
| settling | 4 | 2.0 to 2.1 min | 8 |
| stability | 4 | 0.4 to 0.5 min | 2 |
| startup | 8 (four corners, two ramps), and 8 more for the planted start-up fault | under 0.2 min | 1 |
| calibration | 1, and 1 more for the planted logic fault | 6.2 min | 12 |
| flow | 1 | 2.3 min | 2 |
| loop, DRC, LVS and extraction of opamp1, with its planted fault | 4 | under 1 min in all | 1 |

That is about 468 core-minutes, inside the 480 that leave room on eight
cores but above the aim of 240. The whole `.ci/run` took 67.7 minutes,
against 45 and 60 minutes asked, and both stand in `signoff/pending`
(`run_cost`). The clean-clone run of revision 08bef16, which gave the same
figures, took 73.6 minutes and about 512 core-minutes while up to four other
ngspice runs shared the machine at the lowest priority. A trim run takes
0.8 to 1.3 minutes with eight side by side; the longer ones repeated a part
after a stop with a time step too small on node vdd (14 of the 80 runs).
The characterisation inside each modulator post and sndr run took 2.7 to
3.2 minutes (integrator deck 127 to 158 s), against 3 asked. The calibration
bench runs the model, which integrates each integrator's loss in four passes
a clock. The modulator's own time is the open step (design notes, rows left
open).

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
