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
with fast transistors at 85 C"). Revision 4bc931d gave opamp1's common-mode
refresh switch its PMOS half, because at cold some mismatch samples refreshed
the sense node by only a part of its error each clock, and made the modulator
deck run a stopped transient once more at reltol 5e-5 (design notes,
"Common-mode refresh switch of opamp1 at ss, 1.08 V, -20 C" and "Modulator
bench stopped at cold, +0.3 of full scale"). At ff and 85 C with bcs
passives the sndr bench on the working tree of revision 47448eb read
80.89 dB at 1.08 V and 81.75 dB at 1.32 V on the model with thermal noise
only (Crossings, Results); the crossings have not been run again on
revision 4bc931d.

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
     - 0.652
     - 0.648
     - 0.648
     - 0.648
     - 0.018
     - transistors, extracted opamp1
   * - fraction of ones, -0.3 of full scale
     - 0.33 to 0.37
     - 0.352
     - 0.352
     - 0.352
     - 0.352
     - 0.018
     - transistors, extracted opamp1
   * - total power (mW)
     - at most 0.8 at tt
     - 0.624
     - 0.539
     - 0.410
     - 0.741
     - 0.176 at tt
     - transistors, extracted opamp1
   * - summing-node common mode at the end of phase 2 (mV)
     - 
     - -4.1 / -4.0
     - -3.8 / -3.6
     - -3.9 / -4.0
     - -6.1 / -4.6
     - 
     - transistors, extracted opamp1
   * - first integrator settling to 0.1 % (ns)
     - at most 55
     - 32.7
     - 33.1
     - 41.0
     - 28.1
     - 14.0 (cold)
     - extracted opamp1
   * - opamp1 phase margin with its integrator load (deg)
     - at least 55
     - 72.0
     - 75.9
     - 81.8
     - 68.9
     - 13.9 (fast)
     - extracted opamp1
   * - opamp1 alone, phase margin (deg)
     - at least 55
     - 72.0
     - 75.9
     - 81.8
     - 68.9
     - 13.9 (fast)
     - extracted opamp1
   * - opamp1 CMFB phase margin (deg)
     - at least 55
     - 104.0
     - 104.7
     - 105.4
     - 103.5
     - 48.5 (fast)
     - extracted opamp1
   * - opamp2 phase margin (deg)
     - at least 55
     - 72.4
     - 77.5
     - 78.9
     - 68.8
     - 13.8 (fast)
     - schematic
   * - opamp2 CMFB phase margin (deg)
     - at least 55
     - 105.8
     - 106.6
     - 106.5
     - 105.5
     - 50.5 (fast)
     - schematic
   * - 10 kHz supply tone at opamp1's output, below VDD (dB)
     - at least 50
     - 70.5
     - 72.4
     - 65.1
     - 72.6
     - 15.1 (cold)
     - extracted opamp1
   * - the same, 20 mismatch samples at tt (dB)
     - at least 50
     - 49.0 to 81.4
     - 
     - 
     - 
     - missed by 1.0 (sample 16, pending)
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
     - 7.22
     - 7.01
     - 8.37
     - 7.35
     - 
     - extracted opamp1
   * - offset after calibration, largest of 20 samples (mV)
     - at most 0.5
     - 0.221
     - 0.197
     - 0.206
     - 0.195
     - 0.279 (tt, sample 2)
     - extracted opamp1, code searched on the model
   * - calibration bench failures
     - 0
     - no value: stopped at its 10-minute time-out after 64 of 86 cases, none with an error
     - 
     - 
     - 
     - 
     - RTL and model, no corner
   * - unknown outputs after reset
     - 0
     - no value: the same run stopped first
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
     - 84.02 at -2 dBFS
     - 82.11 at -3 dBFS
     - 84.85 at -2 dBFS
     - 84.02 at -2 dBFS
     - 2.11 at slow
     - model, thermal noise only, characterised blocks with their loss against level
   * - peak SNDR in 16 kHz, stretch (dB)
     - at least 90 (stretch)
     - 84.02
     - 82.11
     - 84.85
     - 84.02
     - missed by 7.89 at slow
     - model, thermal noise only, characterised blocks with their loss against level
   * - ripple spur, 10 mV of 1 kHz on VDD (dBFS)
     - at most -80 (stretch)
     - -97.90
     - -100.38
     - -101.93
     - -99.64
     - 17.90 at tt
     - model, characterised blocks
   * - model against transistors, fraction of ones at +-0.3 of full scale
     - at most 0.02
     - 0, 0.004
     - 0.004, 0
     - 0, 0
     - 0, 0
     - 0.016 at tt and slow
     - model against extracted opamp1

The transistor, logic and model figures come from the clean-clone CI run of
revision 4bc931d (``make test``), which ended SIGNOFF FAIL for kapmod on the
supply rejection across mismatch (now in ``signoff/pending``) and the
calibration bench's time-out, so its opamp1 run did not start; the row
"opamp1 alone" comes from ``signoff run signoff/opamp1.toml`` on the same
cells (SIGNOFF PASS). The run has opamp1 extracted from its drawn layout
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
     - 2.01, 7.22 (sample 12)
     - 0.084, 0.221 (sample 2)
     - 3.2, +10.0
     - 14 to 52
   * - slow
     - 1.84, 7.01 (sample 12)
     - 0.092, 0.197 (sample 19)
     - 5.7, -14.3
     - 15 to 52
   * - cold
     - 2.55, 8.37 (sample 12)
     - 0.084, 0.206 (sample 15)
     - 9.6, -23.2
     - 12 to 56
   * - fast
     - 2.13, 7.35 (sample 12)
     - 0.072, 0.195 (sample 12)
     - 8.9, +19.6
     - 14 to 52

The figures are from the trim bench in the clean-clone CI run of revision
4bc931d, 20 mismatch samples at each corner. No search saturated. The
mismatch draws differ from those of earlier runs under the same seeds,
because opamp1 has one more device (design notes, common-mode refresh switch
of opamp1). The row's smallest margin is 0.279 mV, in sample 2 at tt, whose
offset of 2.35 mV before calibration the search trimmed at code 38 with a
step of 0.355 mV a code; why the search stopped one code short there was
not read.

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
sampling in phase 1 and 270 uV from opamp1 in phase 2, 280 uV a clock in
all, or 17.5 uV rms in the 16 kHz band referred to the input (27 C). This is
about twice the 9.5 uV of the noise budget, so the model reads 80.1 to
81.5 dB at -6 dBFS and its peak SNDR lies at -3 to -2 dBFS rather than
-6 dBFS. At -2 dBFS both integrators reach their measured swing at slow (on
1 and 2 clocks of 2^17), so there the peak is counted at -3 dBFS, where it
reads 82.11 dB, 2.11 dB above the limit, which is the row's smallest margin.
At -1 dBFS the second integrator reaches its swing at every corner. The
noise estimate over the corners is 17.50 uV in band at tt (27 C), 17.00 uV
at slow (85 C), 14.88 uV at cold (-20 C) and 17.70 uV at fast (-20 C), from
the sndr bench of the clean-clone CI run of revision 4bc931d.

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
     - peak SNDR with the loss (dB)
   * - tt
     - 0.929, 0.947
     - 0.086, 0.134
     - 84.02
   * - slow
     - 0.778, 0.811
     - 0.614, 0.399
     - 82.11
   * - cold
     - 0.866, 0.907
     - 0.222, 0.086
     - 84.85
   * - fast
     - 1.078, 1.055
     - 0.083, 0.060
     - 84.02

The figures are from the characterisation inside the sndr bench of the
clean-clone CI run of revision 4bc931d. The swing and the loss are the
positive side's. The model was not run by hand with the loss set to zero on
this revision. On the parameters of revision 876fff3 it was, and there the
loss lowered the peak by 1.0 dB at tt and fast, 0.7 dB at slow and under
0.1 dB at cold, most of it at tt and fast because without the loss the
second integrator stayed inside its swing 1 dB higher. The first
integrator's loss at slow is now 0.614 mV a clock at 0.7 V (0.530 mV in the
run of revision 876fff3).

Plots
-----

.. figure:: spectrum.png

   Output spectrum at the peak SNDR, model with the characterised blocks of tt
   (sndr bench of the CI run of revision 4bc931d).

.. figure:: sndr_sweep.png

   SNDR against input amplitude at each corner, model with the characterised
   blocks of that corner (sndr bench of the CI run of revision 4bc931d). Every
   amplitude is drawn; those above each corner's peak (from -2 dBFS at slow,
   -1 dBFS at tt, cold and fast) take an integrator to its measured
   swing and are not counted for the peak.

.. figure:: loss.png

   Loss a clock against level of each integrator at each corner, as fitted
   by the characterisation over its swing, for a clock that arrives at the
   level (solid) and for a level held (dashed), model parameters from the
   extracted opamp1 (sndr bench of the CI run of revision 4bc931d).

.. figure:: settling.png

   First integrator after a 300 mV differential step from op-amp turn-on,
   extracted opamp1, at the four corners.

.. figure:: offset.png

   Input-referred offset before and after calibration in the 20 mismatch
   samples at each corner, first integrator in transistors with the extracted
   opamp1, code searched on the model (trim bench of the CI run of revision 4bc931d).

.. figure:: opamp1_layout.png

   Layout of opamp1 with its common-mode feedback, common-centroid input pair
   in the upper transistor row, capacitors above.
