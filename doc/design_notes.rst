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

The whole modulator holds about 350 MOS devices, and one run of 288 clocks
with reltol 1e-4 and a 2 ns maximum step takes 25 minutes at tt. A looser
reltol of 1e-3 with a 5 ns step halved that and gave the same 166 ones in 256
clocks at tt and +0.3 of full scale, so it was taken into the bench. The
first clean-clone CI run then showed it wrong everywhere else: at tt and
-0.3 of full scale ngspice stopped with a time step too small at 5 us, and
at slow, cold and fast it returned fractions from 0.09 to 1.0, against
0.348 to 0.652 with reltol 1e-4 at the same corners. The cause was a
tolerance change checked at one corner and one input only. The bench is back
at reltol 1e-4 and 2 ns, the setting that met the function rows at every
corner, and it now prints no fraction when the transient stops early, since
its bit count had read a truncated run as all ones.

The supply-rejection bench subtracts two runs whose difference is 10 to
20 uV. At reltol 1e-4 its samples were dominated by numerical noise and the
figure at tt fell from 54.9 to 38.2 dB, so it runs at reltol 1e-5. Even there
the figure is not settled to better than a few dB: moving the comparator's
bias diode in the bench, which does not reach the first integrator, moved tt
from 52.3 to 57.2 dB and mismatch sample 3 from 52.6 to 49.5 dB.

Supply rejection under mismatch
-------------------------------

The first cut meets the supply-rejection row at all four corners (57.2 dB at
tt is the thinnest in the clean-clone CI run), but 7 of the 20 mismatch
samples at tt fall below 50 dB, the worst at 47.4 dB (sample 11). Two terms
grow with mismatch. In sample 11 the direct part at the first op-amp's
output is 3.7e-3 against 0.4e-3 to 1.3e-3 at the corners. In sample 2 the
second integrator's supply increment is -9.3e-4 a clock, which the loop
doubles at the first op-amp's output, while without mismatch it stays within
1.5e-4. The second term is the case that the second reading of the plan
predicted (R4). The row stands in the pending list until the op-amps'
rejection under mismatch is improved. The trim search found codes from 11 to
47 in those samples, all inside the range.
