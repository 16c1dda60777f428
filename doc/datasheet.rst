kapmod datasheet
================

kapmod is a second-order, single-loop, fully differential switched op-amp
sigma-delta modulator for the readout chip of a digital MEMS microphone in
IHP SG13G2. It converts a 16 kHz band to a one-bit stream at 8.192 MHz
(oversampling ratio 256) from a single supply. Each op-amp is switched off
outside its integrating phase with its outputs pulled to VDD, so no switch
sits at an op-amp output, and the input and output common modes are set
independently. The loop has Boser-Wooley coefficients of 0.5 and the noise
transfer function (1 - z^-1)^2. A successive-approximation search at reset
trims the input-referred offset through a 6-bit capacitive DAC.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - inp, inn
     - analog in
     - common mode 0.25 V (0.2 to 0.3 V), full scale +-0.5 V differential
   * - refp, refn
     - analog in
     - 0.5 V and 0 V, the reference that sets full scale
   * - clk
     - digital in
     - 8.192 MHz, 50 % duty, phase 1 while high
   * - trim0 to trim5
     - digital in
     - trim code k adds -(k - 32) LSB to the input, LSB 0.36 mV
   * - cal_short
     - digital in
     - high for calibration: both sides sample inp, so the differential
       input is zero and every sampling half swings as in operation
   * - bitstream
     - digital out
     - 1 for positive, valid from the phase 2 edge after each decision

The calibration logic (``rtl/calibration.sv``) drives trim and cal_short
from the bitstream. Its pins are clk, rst_n (asynchronous, active low),
bitstream, trim[5:0], cal_short, done and saturated. After the release of
rst_n it runs six successive-approximation steps and one rounding step of
64 settling and 8192 counted clocks each (7.05 ms), then releases cal_short,
holds the code and raises done, and raises saturated with a final code of 0
or 63.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - typical
     - 1.2
     - 27
     - typical
   * - slow
     - ss
     - 1.08
     - 85
     - wcs
   * - cold
     - ss
     - 1.08
     - -20
     - wcs
   * - fast
     - ff
     - 1.32
     - -20
     - bcs

Results
-------

Both op-amps changed in revision 47448eb: their input pairs' bulk is at
vdd and their cascode gates come from a temperature-flat bias, so the input
pairs stay in saturation with fast transistors at 85 C, and opamp1's output
common mode is centred on VDD/2 (design notes, "Input pairs out of saturation
with fast transistors at 85 C"). No clean-clone CI run of the changed design
has ended yet, so the tables, figures and plots below are still those of
revision 876fff3, before the change. The CI run of revision 47448eb, stopped after its modulator,
settling, stability and part of its psrr and startup runs, read at tt, slow,
cold and fast: settling 32.8, 33.0, 34.1 and 28.3 ns; opamp1's phase margin
71.9, 75.9, 81.8 and 68.9 deg; the supply tone 74.4, 65.7, 76.9 and 71.1 dB
below VDD (51.0 to 65.9 dB in the 8 of 20 mismatch samples at tt that ended);
fractions of ones of 0.648 to 0.652 at +0.3 and 0.348 to 0.352 at -0.3 of
full scale (cold at +0.3 did not end); power 0.623, 0.538 and 0.739 mW at tt, slow and fast. The sndr
bench on revision efa3a2e (``signoff sim signoff/kapmod.toml sndr --corner
CORNER``) read 84.36 dB at tt, 82.45 dB at slow and 85.39 dB at cold (noise
estimates 17.50, 17.00 and 14.89 uV in band); at fast it had not ended
after the bench's 20 minutes, on a machine shared with seven trim runs,
because its integrator deck repeated at reltol 5e-4 and 1e-4 after stops
with a time step too small. On the working tree of revision 47448eb, at
ff and 85 C with bcs passives, it read 80.89 dB at 1.08 V and 81.75 dB at
1.32 V (Crossings, Results), all on the model with
thermal noise only.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - cold
     - fast
     - Worst margin
     - Source
   * - fraction of ones, +0.3 of full scale
     - 0.63 to 0.67
     - 0.648
     - 0.648
     - 0.648
     - 0.648
     - 0.018
     - transistors, extracted opamp1
   * - fraction of ones, -0.3 of full scale
     - 0.33 to 0.37
     - 0.348
     - 0.352
     - 0.352
     - 0.348
     - 0.018
     - transistors, extracted opamp1
   * - total power (mW)
     - at most 0.8 at tt
     - 0.597
     - 0.524
     - 0.362
     - 0.701
     - 0.203 at tt
     - transistors, extracted opamp1
   * - summing-node common mode at the end of phase 2 (mV)
     - 
     - -4.4 / -4.3
     - -3.9 / -3.6
     - -4.0 / -4.0
     - -4.5 / -4.6
     - 
     - transistors, extracted opamp1
   * - first integrator settling to 0.1 % (ns)
     - at most 55
     - 35.2
     - 34.5
     - 38.4
     - 34.2
     - 16.6 (cold)
     - extracted opamp1
   * - opamp1 phase margin with its integrator load (deg)
     - at least 55
     - 68.5
     - 73.8
     - 73.0
     - 63.9
     - 8.9 (fast)
     - extracted opamp1
   * - opamp1 alone, phase margin (deg)
     - at least 55
     - 68.5
     - 73.8
     - 73.0
     - 63.9
     - 8.9 (fast)
     - extracted opamp1
   * - opamp1 CMFB phase margin (deg)
     - at least 55
     - 104.2
     - 104.9
     - 105.2
     - 103.7
     - 48.7 (fast)
     - extracted opamp1
   * - opamp2 phase margin (deg)
     - at least 55
     - 71.9
     - 76.9
     - 75.3
     - 68.4
     - 13.4 (fast)
     - schematic
   * - opamp2 CMFB phase margin (deg)
     - at least 55
     - 105.6
     - 106.3
     - 105.1
     - 105.4
     - 50.1 (cold)
     - schematic
   * - 10 kHz supply tone at opamp1's output, below VDD (dB)
     - at least 50
     - 77.9
     - 67.8
     - 71.8
     - 72.3
     - 17.8 (slow)
     - extracted opamp1
   * - the same, 20 mismatch samples at tt (dB)
     - at least 50
     - 54.8 to 75.5
     - 
     - 
     - 
     - 4.8 (sample 4)
     - extracted opamp1
   * - bias start-up, 10 us and 1 ms ramps (us)
     - at most 5
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 5
     - schematic
   * - bias start from the zero-current state (us)
     - at most 5
     - 0.86
     - 0.95
     - 0.90
     - 0.79
     - 4.05 (slow)
     - schematic
   * - offset before calibration, largest of 20 samples (mV)
     - 
     - 6.44
     - 6.62
     - 6.53
     - 6.34
     - 
     - extracted opamp1
   * - offset after calibration, largest of 20 samples (mV)
     - at most 0.5
     - 0.243
     - 0.239
     - 0.333
     - 0.172
     - 0.167 (cold, sample 9)
     - extracted opamp1, code searched on the model
   * - calibration bench failures
     - 0
     - 0
     - 
     - 
     - 
     - 
     - RTL and model, no corner
   * - unknown outputs after reset
     - 0
     - 0
     - 
     - 
     - 
     - 
     - RTL, no corner
   * - calibration logic setup slack (ns)
     - at least 0
     - 45.6
     - 
     - 
     - 
     - 45.6
     - routed, slow and fast Liberty, 5 % derate
   * - calibration logic hold slack (ns)
     - at least 0
     - 0.121
     - 
     - 
     - 
     - 0.121
     - routed, slow and fast Liberty, 5 % derate
   * - detailed-route violations
     - 0
     - 0
     - 
     - 
     - 
     - 
     - routed
   * - peak SNDR in 16 kHz (dB)
     - at least 80
     - 82.95 at -3 dBFS
     - 82.58 at -3 dBFS
     - 85.42 at -2 dBFS
     - 83.76 at -2 dBFS
     - 2.58 at slow
     - model, thermal noise only, characterised blocks with their loss against level
   * - peak SNDR in 16 kHz, stretch (dB)
     - at least 90 (stretch)
     - 82.95
     - 82.58
     - 85.42
     - 83.76
     - missed by 7.42 at slow
     - model, thermal noise only, characterised blocks with their loss against level
   * - ripple spur, 10 mV of 1 kHz on VDD (dBFS)
     - at most -80 (stretch)
     - -98.54
     - -100.66
     - -101.86
     - -98.39
     - 18.39 at fast
     - model, characterised blocks
   * - model against transistors, fraction of ones at +-0.3 of full scale
     - at most 0.02
     - 0, 0.004
     - 0, 0
     - 0, 0
     - 0, 0
     - 0.016 at tt
     - model against extracted opamp1

The transistor, logic and model figures come from the clean-clone CI run of
revision 876fff3 (``make test``), with opamp1 extracted from its drawn layout
(capacitances only) and every other cell a schematic with estimated wire
loads. The model rows run the characterisation decks at the same corner on
the same netlists, then the real-number model: the sndr bench sweeps the
input amplitude with the noise estimate on and takes its peak only over
amplitudes at which neither integrator passes its measured swing, and the
modulator bench's post compares the model's fraction of ones with the
transistors' after checking both integrators' per-clock increments against
the model's equations. The offsets before and after calibration come from the
trim bench, below.

Offset and calibration
----------------------

The trim bench measures the input-referred offset of the first integrator in
transistors: bias, clockgen, sc1, trimdac and the extracted opamp1, loaded by
sc2 and opamp2, with both inputs at 0.25 V through 200 ohm and the DAC bits
1, 0, 0, 1 through fblogic. One transient reads the drift in operation at
code 32 (the offset before calibration), in calibration at codes 32 and 40
(the offset and the trim step that the search takes), and, after the
calibration logic has searched on the real-number model with those two
figures, in operation at the searched code (the offset after calibration).
Each drift is fitted with the integrator's leak and a term even in its level,
so it is the offset at zero output. The offset that opamp2 and the comparator
leave at the input through leak1 and leak2 is budgeted, not simulated: about
0.01 of opamp2's offset, 0.1 mV at three sigma.

.. list-table::
   :header-rows: 1

   * - Corner
     - offset before, median and largest (mV)
     - offset after, median and largest (mV)
     - operation minus calibration, sigma and largest (uV)
     - codes
   * - tt
     - 2.47, 6.44 (sample 16)
     - 0.079, 0.243 (sample 9)
     - 6.5, +17.6
     - 22 to 50
   * - slow
     - 2.56, 6.62 (sample 16)
     - 0.107, 0.239 (sample 18)
     - 12.5, -51.0
     - 21 to 51
   * - cold
     - 2.17, 6.53 (sample 16)
     - 0.113, 0.333 (sample 9)
     - 9.3, +26.8
     - 21 to 50
   * - fast
     - 2.40, 6.34 (sample 16)
     - 0.076, 0.172 (sample 9)
     - 9.6, -33.7
     - 21 to 50

The figures are from the trim bench in the clean-clone CI run of revision
876fff3, 20 mismatch samples at each corner. No search saturated. The row's
smallest margin is 0.167 mV, in sample 9 at cold, where the trim step read at
code 40 (0.359 mV a code) differs from the step to the searched code 21
(0.341 mV a code).

The residual holds at the supply and temperature at which the search ran. A
later change of either moves the offset, and asserting rst_n runs the search
again.

The calibration bench (``benches/calibration_tb.sv``) runs the calibration
logic around the model over offsets across and beyond the trim range, at trim
steps of 0.85 to 1.15 of nominal and with thermal noise, and reads each
residual from the model's own bitstream over 65,536 clocks after the search.

Noise
-----

ngspice has no periodic noise analysis, and its devices are silent in a
transient. The thermal noise is therefore an estimate from ``.noise`` of the
first integrator in each phase. The estimate leaves out the op-amps' flicker
noise, which the integrators pass to the input as they pass an offset,
because neither op-amp is chopped or double-sampled. The peak SNDR figures
count thermal noise only. At tt it is 74 uV rms a clock from the
sampling in phase 1 and 276 uV from opamp1 in phase 2, 285 uV a clock in
all, or 17.8 uV rms in the 16 kHz band referred to the input (27 C). This is
about twice the 9.5 uV of the noise budget, so the model reads 79.9 to
81.4 dB at -6 dBFS and its peak SNDR lies at -3 to -2 dBFS rather than
-6 dBFS. At -2 dBFS the second integrator reaches its measured swing on 1
of 2^17 clocks at tt, and both integrators on 1 and 2 clocks at slow, so
at those corners the peak is counted at -3 dBFS. At slow it reads
82.58 dB, 2.58 dB above the limit, which is the row's smallest margin.
The noise estimate over the corners is 17.84 uV in band at tt (27 C),
17.22 uV at slow (85 C), 15.05 uV at cold (-20 C) and 18.15 uV at fast
(-20 C).

Linearity of the integrators
----------------------------

The integrator deck steps each integrator outward in nine steps of 0.06 to
0.09 V from 0.5 V, and the characterisation fits each integrator's loss a
clock against its level at the end of the phase, an odd power of the level
with a share that the next clock gives back. The model integrates the same
equation. The swing is the level at which a step loses 1 mV a clock.

.. list-table::
   :header-rows: 1

   * - Corner
     - swing, first and second (V)
     - loss at 0.7 V, first and second (mV a clock)
     - peak SNDR with the loss, and with it set to zero (dB)
   * - tt
     - 0.956, 0.940
     - 0.064, 0.144
     - 82.95, 83.96
   * - slow
     - 0.801, 0.802
     - 0.530, 0.448
     - 82.58, 83.28
   * - cold
     - 0.889, 0.918
     - 0.078, 0.058
     - 85.42, 85.43
   * - fast
     - 1.097, 1.042
     - 0.018, 0.063
     - 83.76, 84.78

The figures are from the characterisation inside the sndr bench of the
clean-clone CI run of revision 876fff3, and from the same model run by hand
on its parameters with the loss and carry set to zero. The loss is the
positive side's. With the loss the peak is 1.0 dB lower at tt and fast,
0.7 dB at slow and under 0.1 dB at cold. At tt and fast most of that is the
amplitude at which the peak is counted, because without the loss the second
integrator stays inside its swing 1 dB higher (-2 dBFS at tt, -1 dBFS at
fast). At slow the first integrator's loss reaches 0.1 mV a clock at 0.55 V.

Plots
-----

.. figure:: spectrum.png

   Output spectrum at the peak SNDR, model with the characterised blocks of tt
   (sndr bench of the CI run of revision 876fff3).

.. figure:: sndr_sweep.png

   SNDR against input amplitude at each corner, model with the characterised
   blocks of that corner (sndr bench of the CI run of revision 876fff3). Every
   amplitude is drawn; those above each corner's peak (from -2 dBFS at tt
   and slow, -1 dBFS at cold and fast) take an integrator to its measured
   swing and are not counted for the peak.

.. figure:: loss.png

   Loss a clock against level of each integrator at each corner, as fitted
   by the characterisation over its swing, for a clock that arrives at the
   level (solid) and for a level held (dashed), model parameters from the
   extracted opamp1 (sndr bench of the CI run of revision 876fff3).

.. figure:: settling.png

   First integrator after a 300 mV differential step from op-amp turn-on,
   extracted opamp1, at the four corners.

.. figure:: offset.png

   Input-referred offset before and after calibration in the 20 mismatch
   samples at each corner, first integrator in transistors with the extracted
   opamp1, code searched on the model (trim bench of the CI run of revision 876fff3).

.. figure:: opamp1_layout.png

   Layout of opamp1 with its common-mode feedback, common-centroid input pair
   in the upper transistor row, capacitors above.
