Design notes
============

Each note records a design failure met while the first cut was built, with its
cause and the fix. Figures come from ngspice runs on the schematics unless a
note says otherwise.

Trim convention
---------------

The plan's convention, where code k removes (k - 31.5) LSB, needs a fixed
bank of 31.5 unit capacitors. Half a unit is below the smallest MIM the layout
rules allow (1.14 um wide, about 2.1 fF). The fixed bank on the p summing node
is therefore 32 units, so code 32 adds nothing and code k adds -(k - 32) LSB
at the input. The range is -32 to +31 LSB, -11.4 to +11.0 mV at 0.355 mV a
code, which still covers the 10.5 mV that the calibration needs. Dummy units
keep both summing nodes at 63 units.

Second integrator clipped in the supply-rejection bench
--------------------------------------------------------

The first version of the psrr bench drove the DAC with alternating bits
(1, 0, 1, 0). Starting from zero, the first integrator then sits at 0 and
-0.25 V instead of being centred, and the second integrator drifts by
-0.125 V every two clocks until it clips. A clipped output follows VDD, so
the second-integrator term of the figure read the clip level instead of the
coupling. The bits are now 1, 0, 0, 1 repeated, which centres the first
integrator on zero and keeps the second within +-0.25 V. A run with
behavioural op-amps showed the fitted interstage gain back at 0.49 against
0.5 nominal.

Measures on expressions with a restricted save list
---------------------------------------------------

A ``.meas`` on ``par('...')`` creates an internal vector that ngspice does not
keep when the deck saves only named nodes, so the power and common-mode
measures failed. The modulator bench now computes these expressions as
vectors in its control block after the run. Saving only the named nodes also
cut the run time by about 40 %.

Bias current over corners
-------------------------

The bias core is a weak-inversion beta multiplier, whose current follows
temperature over resistance. Its output is 10.2 uA at tt, 11.4 uA at slow,
9.6 uA at fast and 7.3 uA at cold, where the high-resistance corner adds to
the low temperature. Cold is 28 % below typical, outside the plan's rough
+-20 %. Every consumer derives its currents from this reference, and their
benches are run at cold with it. A temperature-compensating branch would fit
the 40 uA budget only barely (37.6 uA at tt now).

Clock generator current budget
------------------------------

The plan gives clockgen and fblogic 50 uA together. Sized for 1 pF on each
early and delayed phase, the two draw 58.9 uA at tt, and the 1 pF loads alone
take about 51 uA. With the real loads of sc1, sc2 and trimdac plus estimated
wiring, they draw 22.6 uA at tt and 26.2 uA at fast, inside the budget.

Fitted interstage gain in the supply-rejection figure
-----------------------------------------------------

The first version of the psrr measurement fitted the interstage gain together
with the second integrator's supply increment. With transistors the first
integrator's output difference between the two runs is only 10 to 20 uV, so
the fitted gain came out at 0.16 instead of 0.5 and loaded its error into
the second-integrator term, which read 1.0e-3 per clock and pulled the figure
at tt down to 48.6 dB. The interstage gain is now the design value Cs2/Cint2
= 0.5. On the same tt runs (64 clocks, reltol 1e-5) the second-integrator
term reads -5.0e-5 and the figure 54.9 dB.

Simulation time of the whole modulator
--------------------------------------

The whole modulator holds about 350 MOS devices. With reltol 1e-4 and a 2 ns
maximum step one run of 288 clocks took 25 minutes at tt, too long for eight
runs and the supply-rejection samples in one CI run. With reltol 1e-3 and a
5 ns maximum step the same run took 12.6 minutes and gave the same 166 ones
in 256 clocks at +0.3 of full scale, with power 0.551 mW against 0.551 mW.
The supply-rejection bench cannot follow, because it subtracts two runs whose
difference is 10 to 20 uV: at reltol 1e-4 its samples were dominated by
numerical noise and the figure fell from 54.9 to 38.2 dB, so it keeps
reltol 1e-5.
