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
     - high shorts the input for calibration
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
     - 0.352
     - 0.352
     - 0.352
     - 0.352
     - 0.018
     - transistors, extracted opamp1
   * - total power (mW)
     - at most 0.8 at tt
     - 0.596
     - 0.524
     - 0.362
     - 0.701
     - 0.204 at tt
     - transistors, extracted opamp1
   * - summing-node common mode at the end of phase 2 (mV)
     - 
     - -5.6 / -4.0
     - -4.6 / -4.6
     - -3.9 / -4.0
     - -4.4 / -4.4
     - 
     - transistors, extracted opamp1
   * - first integrator settling to 0.1 % (ns)
     - at most 55
     - 34.9
     - 33.9
     - 37.2
     - 34.1
     - 17.8 (cold)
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
     - 74.4
     - 69.9
     - 72.9
     - 75.4
     - 19.9 (slow)
     - extracted opamp1
   * - the same, 20 mismatch samples at tt (dB)
     - at least 50
     - 54.6 to 73.8
     - 
     - 
     - 
     - 4.6 (sample 4)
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
     - 84.09 at -2 dBFS
     - 82.23 at -4 dBFS
     - 84.49 at -3 dBFS
     - 83.85 at -2 dBFS
     - 2.23 at slow
     - model, characterised blocks
   * - ripple spur, 10 mV of 1 kHz on VDD (dBFS)
     - at most -80 (stretch)
     - -97.99
     - -99.78
     - -102.23
     - -98.13
     - 17.99 at tt
     - model, characterised blocks
   * - offset after calibration (mV)
     - at most 0.5, 20 samples
     - not run
     - not run
     - not run
     - not run
     - 
     - trim bench not built (pending)
   * - model against transistors, fraction of ones at +-0.3 of full scale
     - at most 0.02
     - 0, 0
     - 0.0039, 0.0039
     - 0, 0.0039
     - 0.0039, 0.0039
     - 0.016
     - model against extracted opamp1

The transistor, logic and model figures come from the clean-clone CI run of
revision 60bfd3b (``make test``), with opamp1 extracted from its drawn layout
(capacitances only) and every other cell a schematic with estimated wire
loads. The model rows run the characterisation decks at the same corner on
the same netlists, then the real-number model: the sndr bench sweeps the
input amplitude with the noise estimate on and takes its peak only over
amplitudes at which neither integrator passes its measured swing, and the
modulator bench's post compares the model's fraction of ones with the
transistors' after checking both integrators' per-clock increments against
the model's equations. The offset after calibration waits for the trim bench
and stands in ``signoff/pending``.

Offset and calibration
----------------------

The offset before calibration is the input-referred offset at code 32, read
by the characterisation decks from the drift of the switched first
integrator with a zero differential input (both inputs at 0.25 V through
200 ohm) and cal_short low, so it holds the op-amp and switch offsets but
not those of the calibration short. The residual is what the calibration
logic leaves in its testbench (``benches/calibration_tb.sv``) around the
model with those parameters, noise on, seed 1. The parameters come from
``make characterise`` at each corner and from ``signoff sim`` of the same
bench in mismatch samples 1 and 2 at tt, on revision 60bfd3b. These are
single runs, not the 80 of the offset_calibrated row, which waits for the
trim bench.

.. list-table::
   :header-rows: 1

   * - Run
     - Offset before (mV)
     - Final code
     - Residual after (mV)
   * - tt, no mismatch
     - 0.019
     - 32
     - 0.019
   * - slow, no mismatch
     - 0.014
     - 32
     - 0.014
   * - cold, no mismatch
     - 0.031
     - 32
     - 0.031
   * - fast, no mismatch
     - 0.002
     - 32
     - 0.002
   * - tt, mismatch sample 1
     - 4.22
     - 44
     - 0.001
   * - tt, mismatch sample 2
     - 3.33
     - 41
     - 0.151

Noise
-----

ngspice has no periodic noise analysis, and its devices are silent in a
transient. The thermal noise is therefore an estimate from ``.noise`` of the
first integrator in each phase. At tt it is 74 uV rms a clock from the
sampling in phase 1 and 275 uV from opamp1 in phase 2, 285 uV a clock in
all, or 17.8 uV rms in the 16 kHz band referred to the input (27 C). This is
about twice the 9.5 uV of the noise budget, so the peak SNDR of the model
lies near -2 dBFS rather than -6 dBFS. At slow the first integrator's measured swing is
0.78 V, so the peak is at -4 dBFS and reads 82.23 dB, 2.2 dB above the
limit; that is the row's smallest margin.

Plots
-----

.. figure:: spectrum.png

   Output spectrum at the peak SNDR, model with the characterised blocks of tt
   (sndr bench of the CI run of revision 60bfd3b).

.. figure:: sndr_sweep.png

   SNDR against input amplitude at each corner, model with the characterised
   blocks of that corner (sndr bench of the CI run of revision 60bfd3b). Every
   amplitude is drawn; those above each corner's peak (from -3 dBFS at slow,
   -2 dBFS at cold, -1 dBFS at tt and fast) pass a measured swing and are not
   counted for the peak.

.. figure:: settling.png

   First integrator after a 300 mV differential step from op-amp turn-on,
   extracted opamp1, at the four corners.

.. figure:: opamp1_layout.png

   Layout of opamp1 with its common-mode feedback, common-centroid input pair
   in the upper transistor row, capacitors above.
