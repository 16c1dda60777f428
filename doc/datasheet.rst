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

RESULTS_TABLE

The transistor figures come from the clean-clone CI run named in the
README, with opamp1 extracted from its drawn layout (capacitances only) and
every other cell a schematic with estimated wire loads. The model figures
come from ``make sndr`` and from the calibration testbench run on the
parameters of the characterisation decks, as named in each row. The model
rows are not yet judged in CI, because the characterisation stops at slow and
cold and costs about 12 core-minutes a corner. They stand in
``signoff/pending`` with their reasons.

Offset and calibration
----------------------

OFFSET_TABLE

Noise
-----

ngspice has no periodic noise analysis, and its devices are silent in a
transient. The thermal noise is therefore an estimate from ``.noise`` of the
first integrator in each phase. At tt it is 74 uV rms a clock from the
sampling in phase 1 and 275 uV from opamp1 in phase 2, 285 uV a clock in
all, or 17.8 uV rms in the 16 kHz band referred to the input (27 C). This is
about twice the 9.5 uV of the noise budget, so the peak SNDR of the model
lies near -2 dBFS rather than -6 dBFS.

Plots
-----

.. figure:: spectrum.png

   Output spectrum at the peak SNDR, model with the characterised blocks of tt.

.. figure:: sndr_sweep.png

   SNDR against input amplitude, model with the characterised blocks of each
   corner that the characterisation runs at (tt and fast).

.. figure:: settling.png

   First integrator after a 300 mV differential step from op-amp turn-on,
   extracted opamp1, at the four corners.

.. figure:: opamp1_layout.png

   Layout of opamp1 with its common-mode feedback, common-centroid input pair
   in the upper transistor row, capacitors above.
