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

The looser tolerances were tried again on the extracted op-amp at the
corner that had stopped (fast, -0.3 of full scale), first over 96 clocks.
Every run with a 5 ns maximum step stopped with a time step too small on
node vdd at a clock edge, at reltol 1e-3 and also at 1e-4, and so did reltol
1e-3 with ``itl4`` raised to 50 or 100, ``gmin`` 1e-11, ``rshunt`` 1e10,
``vntol`` 1e-5, ``abstol`` 1e-10, ``chgtol`` 1e-16, ``pivrel`` 0.1, KLU, the
trapezoidal method, 1 nF of decoupling on vdd, or 200 pF with 1 ohm in
series. The stops came while the clock input crossed mid-supply, with only
the clock buffer moving, so they point at the device models' convergence
rather than at the circuit. Over the whole bench, reltol 1e-3 with the 2 ns
step stopped in 3 of the 8 runs (both fast runs at 2.7 us, slow at +0.3 at
17.4 us) and reltol 5e-4 with a 5 ns step in 4 of 8. The runs that ended
gave the fractions of reltol 1e-4, so the bit count itself does not need the
tight tolerance, but a bench that stops at some corners is no use. The
modulator bench therefore keeps reltol 1e-4 and the 2 ns step for Newton's
iterations and raises only the truncation-error factor ``trtol`` from 7 to
25, which cut the time points of a 96-clock run from 66,800 to 43,600 and its
time from 17 to 12 minutes. Over the whole bench it ran to the end in all
eight runs and gave 0.648 and 0.352 at every corner, the fractions of the
earlier setting (``signoff sim signoff/kapmod.toml modulator`` on a clean
checkout with the change, extracted op-amp). On a fully loaded machine the
gain was small: in the clean-clone CI run the eight modulator runs still took
32 to 35 minutes side by side, about what 288 clocks at the default
``trtol`` had taken, and the whole CI run took 64 minutes against a target of
45. The modulator's own time stays the open step. It also starts the clock at 1.5 us and counts
after 16 clocks instead of 32, which the loop needs only a few of.

A 40-clock run at tt (24 counted clocks, +0.3 of full scale, run by hand
with ``rusage all``) shows where the time goes. Of 121.5 s of analysis,
110.8 s is the loading of the device equations, and of 15,307 time points
4,107 are rejected. Raising ``itl4`` to 20 or 40 changed neither the
iterations nor the rejected points, so the rejections come from the
truncation error and not from Newton's iterations. ``trtol`` 50 cut the
iterations from 58,800 to 45,900 and ``trtol`` 100 to 35,900, but over the
whole bench ``trtol`` 50 stopped at fast and +0.3 of full scale with a time
step too small on node vdd at 22 us (four other runs ended with the
fractions of ``trtol`` 25), and ``trtol`` 400 stopped at tt after 2.8 us. It
is the same stop as with the looser Newton tolerances, so ``trtol`` stays at
25. The same run with opamp1 as a schematic (35 instances against 154
extracted fingers) took 9.1 ms a time point against 13.6 ms. A layout of
opamp1 with 106 fingers (wider fingers in the output stage, tail, sinks,
cascodes and input pair) passed DRC, LVS and the loop row and took
12.2 ms a point, 11 % less. It is not taken in yet, because its psrr,
settling and modulator figures over corners and mismatch have not been run.

The settling bench had no maximum step, so ngspice took its print step,
0.05 ns, over the whole run. A 0.2 ns maximum step reads 34.9, 33.9, 37.2
and 34.1 ns at tt, slow, cold and fast, within 0.2 ns of the 0.05 ns figures
(0.5 ns read up to 1.2 ns longer), at about half the time.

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

What the start-up kick buys
---------------------------

The bias core is self-biased, so it has a second, zero-current operating
point. On a supply ramp the simulated core leaves that point through
subthreshold leakage alone: with the kick device (XM17) removed from a
scratch copy of the cell, ``settle_us`` still reads 0 us at tt, slow and fast
and 3.2 us at cold with the 10 us ramp, and 0 us with the 1 ms ramp. The ramp
runs therefore cannot show whether the start-up circuit works.

The startup testbench now also holds a second copy of the cell on a flat
supply at full VDD. Its core nodes are held at their dead levels (vbp and
vbpc at VDD, vbn and vbnc at VSS) by initial conditions and released at
t = 0. ``dead_start_us`` is the last exit of each output current from 5 % of
its started value within the first 20 us, timed from the release. No figure
is printed if an output is still outside that band after 20 us.

The figures below are from the schematic, with
``signoff sim signoff/kapmod.toml startup -j 2`` at all four corners, on the
cell as committed and on a scratch copy without XM17.

.. list-table::
   :header-rows: 1

   * - Corner
     - With XM17, 10 us / 1 ms ramp (us)
     - Without XM17, output current after 20 us
   * - tt
     - 0.86 / 0.84
     - 53 pA, not started
   * - slow
     - 0.95 / 0.94
     - 2.0 nA, not started
   * - cold
     - 0.90 / 0.88
     - 6 pA, not started
   * - fast
     - 0.79 / 0.77
     - 20 pA, not started

With the kick, the start node sits at VDD in the dead state, XM17 pulls vbp
to about 0.25 V, the output current overshoots to about 90 uA at tt within
0.1 us, and it is back within 5 % of 10.2 uA after 0.86 us. Without it the
core stays dead for the whole 20 us at every corner, so the kick is what
starts the cell from a zero-current state at full supply, for example after
a supply dip that leaves the core unbiased. The row ``startup_dead`` holds
the figure to the 5 us of the specification's start-up row, on the same runs
as ``startup``. The planted fault ``bias_kick_gate`` takes the kick's gate
from vbn instead of the start node, and leaves the dead copy unstarted at
every corner.

Comparator decision window
--------------------------

The comparator latches on p1b, one clockgen stage ahead of p1, while opamp2
stays on until p1d falls. Once p1d falls, opamp2's outputs leave for VDD and
the comparator's input collapses, so the latch must have decided within that
window. The decision testbench runs the whole kapmod, with its own clocks,
edges and loads, and with refp equal to refn (both 0.25 V), so neither DAC
moves the integrators. A first transient with no input records the drift of
opamp2's output difference from the circuit's own offsets (about 0.16 mV a
clock at tt). A second transient adds input steps that both integrators
turn into chosen differences at eight decisions (+-3, +-1, +-0.3 and
+-0.1 mV). A decision is right when d and db of fblogic are both within
20 % of opposite rails, in the sense of the difference read at the strobe,
when p2d rises (the second DAC's decode reads d) and 0.2 ns before p2 falls
(the half-delay latch closes). ``min_decided_mv`` is, taken over both signs,
the smallest difference at the strobe that was decided right with every
larger one of its sign right too. ``window_ns`` is the time from lat rising
through VDD/2 to p1d falling through VDD/2.

The figures below are from the schematic, with
``signoff sim signoff/crossings/kapmod.toml decision --corner CORNER``.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``window_ns``
     - ``min_decided_mv``
   * - tt
     - 1.34
     - 0.165
   * - slow
     - 2.01
     - 0.141
   * - cold
     - 1.60
     - 0.196

The tt and slow figures are from runs made after the estimated wire loads were
taken out of opamp1 for its layout. Runs made before that change gave the
same windows and 0.164 mV and 0.141 mV. Every one of the eight decisions was right at each corner, so the figure is
set by the smallest difference that the stimulus reached, not by the
comparator. The waveforms at tt show why: at 0.164 mV the preamplifier
gives 0.66 mV to the latch, which has resolved 0.45 ns after the strobe, and
d is at VDD 0.7 ns after the strobe, against the 1.34 ns window. The latch's
kickback moves opamp2's output difference by about 0.2 mV during
regeneration, after the decision has taken its sense. The window was
therefore left as it is, and clockgen and the comparator are unchanged.

With the strobe taken from p1d instead of p1b (a scratch copy of the top
level), all eight decisions at tt came out inverted and no figure was
printed, so the testbench sees a strobe on the wrong side of the turn-off.
One decision run costs about 2.5 minutes on one core, since it is two
transients of 15 clocks of the whole modulator. That is above the 2 minutes
allowed a CI bench, so the row is judged only in the crossing runs and not
in ``signoff run``.

Numerical floor of the supply-rejection figure
----------------------------------------------

The first psrr testbench put a 10 mV tone on VDD for 48 clocks at reltol
1e-5. The tone reached only about 3.6 mV in that time, and the quiet and
tone runs differed by 10 to 20 uV, which is what their different time steps
leave on their own. At tt the figure read 57.2 dB as benched, 50.9 dB with a
maximum step of 1.9 ns and 64.2 dB with a 40 mV tone, and k_dir changed sign
between them, so the figure was numerical noise.

The tone was then made 0.75 V at 10 kHz, of which only the first 16 clocks
were run. VDD then moved by 86 mV and one way only (up from 1.08 V and 1.2 V, down
from 1.32 V), inside the supply range at every corner. The testbench runs
at the project's reltol of 1e-4, with 8 clocks before the
clock starts and 4 more before the tone. The trim search runs only where the
offset would carry the first integrator more than 0.15 V in the 16 clocks.
With ``null=1`` the testbench adds a null pair, a second quiet run whose
only difference is a maximum step of 1.9 ns instead of 2 ns, and the post
script reads its difference as a rejection figure (``floor_db``) with the
same fit and weights.

The table gives the figures at tt, from
``signoff sim signoff/kapmod.toml psrr --corner tt --samples 0 --at null=1``
with the maximum step and tolerance named.

.. list-table::
   :header-rows: 1

   * - Op-amp
     - Numerics
     - ``rejection_db``
     - ``floor_db``
   * - schematic
     - reltol 1e-4, 2 ns
     - 65.7
     - 69.4
   * - schematic
     - reltol 1e-4, 1.8 ns
     - 72.7
     - 76.0
   * - schematic
     - reltol 5e-5, 2 ns
     - 67.2
     - 87.4
   * - schematic
     - reltol 5e-5, 1.8 ns
     - 69.5
     - 74.2
   * - extracted, first layout
     - reltol 1e-4, 2 ns
     - 51.9
     - 63.3
   * - extracted, first layout
     - reltol 1e-4, 1.8 ns
     - 49.8
     - 61.4
   * - extracted, mirrored layout
     - reltol 1e-4, 2 ns
     - 70.7
     - 67.7

On the schematic without mismatch, and on the mirrored layout, the two
halves are alike, so the differential response to VDD is close to zero and
the figure sits on the floor, between 66 and 73 dB. There it can only show
that the rejection is above about 65 dB, and it moves by several dB between
variants. On the first, unequal layout the figure stood 11 to 12 dB above
the floor and two variants differed by 2.1 dB, more than the 1 dB that a
trusted figure should move. A tighter tolerance (5e-5) cost a quarter more
time and did not raise the floor on the extracted op-amp, so the testbench
stays at 1e-4.

The floor, 61 to 68 dB on the extracted op-amp, was short of the 70 dB
(20 dB above the limit) that a null pair should read. The row
``supply_rejection_floor`` holds the null pair to 70 dB at tt. The next note
gives how it was met.

Supply step and the supply-dependent integrator gain
----------------------------------------------------

A null pair on the mirrored layout read 69.1 dB at tt, short of 70 dB, and
its difference was not numerical noise alone. Reading the runs showed two
causes.

The first is the excitation. Over the first 16 clocks the 10 kHz tone is a
ramp, and the fit has to tell the ramp from its running sum, two shapes so
alike that white noise on the samples is amplified about four times more
than with a supply that rises and then holds. The 10 kHz tone changes by
under 1 % of its amplitude in a clock, so the supply now rises by 110 mV over
eight clocks and holds for the other eight, one way only, which keeps VDD
inside 1.08 to 1.32 V at every corner.

The second is a term the fit left out. The tone-minus-quiet difference at
the first op-amp's output carried a pattern that follows the feedback bits
and grows with the supply. It is a supply-dependent integrator gain, about
0.4 % a volt in every sample, with a part that differs for clocks whose step
changes sign (up to 2.7 % a volt in sample 5). Left out, it leaked into
k_int and k_dir and made the figure depend on the shape of the excitation:
sample 5 read 51.8 dB with the ramp and 65.5 dB with a step. The fit now
carries both gain terms and prints them (``gain_per_v``,
``turn_gain_per_v``). They are not counted in ``rejection_db``, because with
the input shorted they multiply the feedback, whose in-band content is zero,
and move the tone out of band. With a signal at the input they would mix it
with the supply tone, which is not a row of the specification.

The table gives ``rejection_db`` at tt and for mismatch samples 1 to 5, and
the null pair, from ``signoff sim signoff/kapmod.toml psrr --corner tt
--samples 5`` on the extracted, mirrored op-amp, each line with the
excitation and fit named (the two-term fit is the earlier one).

.. list-table::
   :header-rows: 1

   * - Excitation, fit
     - tt
     - 1
     - 2
     - 3
     - 4
     - 5
     - Null pair
   * - ramp to 86 mV, two terms
     - 73.5
     - 62.7
     - 65.0
     - 61.7
     - 56.3
     - 51.8
     - 69.1
   * - ramp to 86 mV, four terms
     - 68.0
     - 62.3
     - 63.4
     - 66.1
     - 55.0
     - 57.6
     - 68.6
   * - 110 mV in four clocks, two terms
     - 74.7
     - 62.8
     - 65.0
     - 65.3
     - 54.2
     - 65.5
     - 85.1
   * - 110 mV in four clocks, four terms
     - 80.5
     - 61.6
     - 63.6
     - 66.7
     - 54.5
     - 63.2
     - 84.8
   * - 110 mV in eight clocks, four terms (benched)
     - 74.4
     - 60.9
     - 68.5
     - 66.8
     - 54.6
     - 62.9
     - 78.9
   * - the same with a 1.9 ns maximum step
     - 75.2
     - 61.2
     - 65.0
     - 70.5
     - 55.1
     - 63.3
     - not read

The null pair of the benched excitation reads 78.9 dB, 28.9 dB above the
limit, so ``supply_rejection_floor`` is met. In the 1.9 ns variant both runs
of the null pair had the same step, so it read no floor. Figures within about 10 dB of
the limit move by less than 0.5 dB between the two maximum steps (samples 1
and 4) and agree within 1.5 dB between the excitations. Figures near 65 to
70 dB stand only 10 dB above the floor and move by up to 3.7 dB (samples 2
and 3), so there they show a rejection above about 65 dB rather than an
exact value. The eight-clock rise was kept over the four-clock one, whose
floor is higher, because a faster edge excites the bias network's own
settling, which the 10 kHz tone does not. The fit residual (1.7 to 3.3 uV
with the ramp in samples 1 to 4) was three to four times the ramp's with the
four-clock rise and about twice with the eight-clock rise.

Supply rejection of the drawn op-amp
------------------------------------

With the drawn op-amp extracted, the psrr testbench reads 51.9 dB at tt,
50.3 dB at slow, 40.1 dB at cold and 67.6 dB at fast, against 66 to 73 dB
on the schematic at tt (``signoff sim signoff/kapmod.toml settling psrr
--samples 0`` on the first layout, with the null pair at 63.3 dB at tt). At
cold the direct part dominates (k_dir 7.3e-3, k_int -1.2e-3 a clock).

The first layout left the two halves unequal by several fF on nodes that
carry the signal: the folding nodes, the first-stage outputs, the
compensation nodes, cmsense and the summing nodes, which float while the
outputs are pulled to VDD in phase 1. Every turn-on brings both outputs
down from VDD, so the common-mode transient is proportional to VDD, and
unequal couplings turn part of it into a differential error. At cold the
common-mode loop is slowest (its return takes 79.7 ns on the schematic,
against a 61 ns phase), so most of that error is still present when phase 2
ends and appears as the direct part.

The layout was then redrawn mirror-symmetric: each row is its p half and a
mirrored copy with every net swapped for its partner, each differential bus
pair runs with a free track between its two buses and vss beside them, the
summing nodes sit on vss-shielded tracks of their own, and the links of the
folding, first-stage, compensation and output nets run in a corridor on the
axis. Every mirrored pair of extracted capacitances then agrees within
0.2 fF (before, 28 pairs differed by up to 6.8 fF). On that layout
(``signoff sim signoff/kapmod.toml psrr settling`` on a clean checkout of
the revision, with the ramp excitation and two-term fit of the time) the psrr
testbench read 73.5 dB at tt, 57.8 dB at slow,
65.9 dB at cold and 62.7 dB at fast, and 51.8 to 66.1 dB over the 20
mismatch samples at tt (worst sample 5), all above the 50 dB limit. The
settling testbench reads 34.8, 33.8, 37.1 and 33.9 ns, inside the 40 ns aim,
because the common-mode tail no longer leaks into the differential output.
The common-mode loop itself is unchanged and still slow, so its speed
stays an open item.

Stability testbench with the drawn op-amp
-----------------------------------------

The stability testbench injected the differential and common-mode probes in
the same AC run. On the schematic the two loops do not interact, but the
drawn op-amp's asymmetries turn the common-mode drive into a differential
signal, and the first op-amp's margin read 39.5 deg with a loop gain of
25.6 dB at 10 kHz, against 62.0 deg and 53.4 dB from the loop testbench on
the same extracted netlist. Each loop is now injected in AC runs of its own,
and the stability testbench reads 62.0 deg at tt on the extracted op-amp and
70.0 deg on the schematic, which agrees with the loop testbench.

Output common mode at the end of phase 2
----------------------------------------

Each turn-on brings both outputs of opamp1 down from VDD, and its
common-mode loop crosses unity at only 8.4 MHz, so the output common mode is
not back within 5 mV of its final value when a 61 ns phase 2 ends (return
after 62.9 ns at tt, 85.9 ns at slow, 79.9 ns at cold and 47.1 ns at fast).
The settling testbench prints the remaining error 3 ns before a running
phase 2 would end as ``cm_end_mv``: 6.3 mV at tt, 14.6 mV at slow, 11.7 mV at
cold and 2.5 mV at fast, on the first layout, and 4.3, 11.5, 9.4 and 1.4 mV on the mirrored one.

Through sc2 this error reaches the differential path only through the
mismatch of the two Cs2 capacitors. Taking 0.2 % for two 0.5 pF MIM
capacitors (three times the sigma scaled from 0.9 % for a 2.1 fF unit),
15 mV becomes 30 uV of differential charge error on Cs2, 15 uV at the
second integrator's output a clock. The common-mode transient is the same
every clock to first order, so this is a constant error at the second
integrator's input, which the loop cancels with an equally small constant
shift of the first integrator's output. It does not reach the modulator's
input in band. The part of the error that would follow the signal was not
measured.

The larger effect is inside opamp1 itself. With unequal halves in the
drawn op-amp, part of the same common-mode transient, which is
proportional to VDD, turns into a differential error at the end of the
phase, which is where the direct part of the supply-rejection figure at
cold comes from (see the note on the drawn op-amp's supply rejection).
A faster common-mode loop and a mirror-symmetric layout are both needed.

The mirrored layout was the first attempt, and it took the error from 6.3 to
14.6 mV to 4.3 to 11.5 mV. Two attempts at the loop's speed were run on the
schematic at revision 99d4354, with opamp1 changed in a copy, through the
settling and stability benches (``cm_end_mv`` on the schematic today reads
6.58, 14.51, 11.54 and 2.70 mV at tt, slow, cold and fast). The loop is of
first order, and about 60 % of its load of 11.5 pF a side is the compensation
capacitor seen through the first stage's common-mode current gain (about 3.7
from the folding nodes to XM12 and XM13). Its own transconductors, XM14 and
XM15, are also the output stage's load, so whatever raises their gm against
their gate capacitance raises their output conductance. A further cause sat
in the reference plate driver XM24: at 1 um it took about 6 ns to lift cmtop,
while the outputs fell in 0.5 ns, so cmsense dropped to 0.17 V and cut the
sinks off for the first nanoseconds of the phase. A 16 um driver alone took
slow from 14.5 to 9.4 mV.

The second attempt makes the common-mode sinks short and wide (60 um by
0.5 um, with XMB7 at 1.6 um by 0.5 um to keep the output common mode) and
widens XM24 to 16 um. ``cm_end_mv`` reads 1.07, 2.72, 2.50 and 0.39 mV, the
loop crosses unity at 10.3 to 17.9 MHz instead of 6.6 to 11.3 MHz, settling
and both phase margins move by under 5 ns and 6 deg, and the supply current
by under 1 uA. It costs 3.5 to 4.5 dB of opamp1's dc gain (leak1 0.99822
against 0.99884 in the characterisation at tt) and moves the output common
mode at cold by 34 mV, towards vdd/2. The third attempt, a sense network of
1 pF capacitors with wider and longer sinks (90 um by 0.7 um) and the same
driver, read 3.11 mV at slow and 2.68 mV at cold and was not run further.

Neither is in the cells, for what the error does. Through the mismatch of
the Cs2 capacitors, 15 mV of common-mode error gives at most 15 uV a clock at
the second integrator, and an error there reaches the modulator's input
divided by both integrators' coefficients and shaped by the first
integrator, 15 uV x 4 x 2 sin(pi 16 kHz / 8.192 MHz), or 0.74 uV at the band
edge and less below it. That is 26 dB below the noise estimate in band and
113 dB below full scale, even if all of it followed the signal. Through
opamp1's own halves it reaches the psrr figures, which are met on the
extracted opamp1 at every corner and in the 20 mismatch samples at tt. The second attempt stays
the fix to take with the next redraw of opamp1, once its lower dc gain has
been run through the sndr bench.

Calibration logic
-----------------

The calibration logic (``rtl/calibration.sv``) is a synchronous
successive-approximation search on the count of ones in the bitstream, with
one clock, an asynchronous active-low reset and no latches. The release of
``rst_n`` passes through a two-stage synchroniser, and assertion acts at once.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - in
     - 8.192 MHz master clock
   * - rst_n
     - in
     - asynchronous reset, active low, starts a calibration on release
   * - bitstream
     - in
     - modulator output, sampled on the rising clk edge
   * - trim[5:0]
     - out
     - trim code, offset binary, registered
   * - cal_short
     - out
     - high from reset until the code is final
   * - done
     - out
     - high once the code is final
   * - saturated
     - out
     - high with done when the final code is 0 or 63

A positive offset gives more ones than half the count, and code k removes
(k - 32) LSB (see Trim convention), so a trial bit is kept when its count is
above 4096. Each of the seven steps holds its trial code for 64 settling
clocks, which are not counted, and then counts ones over 8192 clocks. Steps 0 to 5 decide bits 5
to 0. Step 6 measures the neighbour that step 5 left out: code k + 1 when bit
0 was kept, or code k when it was dropped and k + 1 was the trial. The final
code is k or k + 1, whichever count lies nearer 4096, with k kept on a tie.
When step 5 ends at code 63 there is no upper neighbour, so step 6 measures
63 again and keeps it. The sequence takes 57 792 clocks (7.055 ms) after the
synchroniser's two clocks. Then cal_short falls, the code is held and done
rises, together with saturated when the code is 0 or 63.

.. list-table::
   :header-rows: 1

   * - Register
     - Bits
     - Content
   * - clock_count
     - 14
     - clock within the step, 0 to 8255
   * - ones
     - 14
     - ones counted so far in the step
   * - step
     - 3
     - 0 to 5 search, 6 rounding, 7 done
   * - code
     - 6
     - bits decided so far
   * - last_error, last_kept
     - 13, 1
     - distance of the step 5 count from 4096, and its decision

The testbench ``benches/calibration_tb.sv`` runs the logic around the
real-number model with the nominal parameters of
``model/nominal_params.txt``. The offset is set through offset1,
so the input-referred offset is offset1 times noise_gain1, and the LSB
through trim_lsb. The expected code is the nearest to 32 plus the offset in
LSB, and the residual is the offset less (code - 32) LSB.
``benches/calibration.py`` runs 85 cases: offsets of
+-(m + f) LSB for m of 0, 15 and 31 and f of 0.05, 0.45, 0.55 and 0.95, at
0.85, 1 and 1.15 times the nominal 0.35 mV LSB (72 cases, around codes 32,
16, 48, 0 and 63), eight offsets beyond the trim range, and five with
noise_rms of 152 uV a clock (9.5 uV in band) and seeds 1 to 5. Code 63
removes 31 LSB, so the cases at +31.55 and +31.95 LSB lie beyond the top of
the range, and 70 cases remain inside it. A case inside the range fails if
its residual input-referred offset exceeds LSB/2 + 0.18 mV or if its code is
more than one away from the nearest code. A case beyond the range fails if it
does not end at 0 or 63. Every case fails if saturated does not match a final
code of 0 or 63, if done does not rise within three clocks of 57 792 after
release, or if an output moves in the 256 clocks after done. The cases at
0.45 and 0.55 LSB lie 0.05 LSB from a rounding boundary, which the counting
error can cross. Each case prints the input-referred offset before and after
calibration as magnitudes (``offset_before_mv``, ``offset_after_mv``), and
the bench prints the largest offset after calibration inside the range as
``offset_after_max_mv``.

The reset test ``benches/calibration_reset_tb.sv`` starts with every
register unknown, asserts ``rst_n`` between clock edges, releases it, resets
again for a fraction of a clock in the middle of a counting step, runs to
done, resets once more after done and runs to done again. It checks the
reset values during each reset and counts every clock edge, rising or
falling, at which an output is unknown or floating. A copy of the logic with
one register left out of the reset gave 121 597 such edges.

``flow/run.py`` takes the logic through the stock OpenROAD-flow-scripts flow
of ``$FLOW_HOME`` (platform ihp-sg13g2, sg13g2_stdcell) in ``build/flow``.
The flow repairs at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty corners, which bracket the specification's -20 to 85 C, with a hold
margin of 0.1 ns. The SDC holds the 122 ns clock and a 5 % derate (early
0.95, late 1.05). The bitstream arrives 10 ns after the falling clk edge, and
rst_n is a false path because its release is synchronised. Tracks lie on the
cells' grid (0.48 um in x, 0.42 um in y), the global router's layer
adjustment is 0.3, clock-tree clusters hold 8 sinks and the fillers include
no decap cells. OpenSTA then reads the routed database with the flow's
extracted parasitics, one corner's Liberty at a time, and the worst setup and
hold slack of the two corners are printed. The route violation count is that
of the detailed router's last iteration, which must equal the number of
entries in its report.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - Source
   * - failures
     - 0 of 85 cases and the reset checks
     - RTL with the model
   * - offset_before_mv
     - 0.0149 to 12.86 inside the range, up to 29.75 beyond it
     - RTL with the model
   * - offset_after_max_mv
     - 0.2214 (0.55 LSB at 1.15 LSB, -0.45 LSB case), seven cases alike
     - RTL with the model
   * - codes beside the nearest
     - 12 of 70 in range, all at 0.45 or 0.55 LSB, each one code below
     - RTL with the model
   * - reset_unknowns
     - 0 of 241 193 clock edges
     - RTL with the model
   * - setup_slack_ns
     - 45.565 (slow, bitstream input), 48.462 at fast
     - extracted layout
   * - hold_slack_ns
     - 0.121 (fast), 0.286 at slow
     - extracted layout
   * - route_violations
     - 0
     - extracted layout
   * - cells
     - 711 placed, fillers aside (62 flip-flops, 25 clock buffers), 689 after synthesis
     - extracted layout

The calibration figures come from ``make calibration`` with the model's trim
counted from code 32. At 0.45 and 0.55 LSB the counts of the two codes
differ by less than one, so the tie keeps the lower code. The flow figures
come from ``signoff sim signoff/kapmod.toml flow --corner tt`` on the logic
as it stands. The calibration bench runs on one core and took 94 s of CPU
time. The flow script took 154 s wall and 198 s of CPU time on two threads
when run directly, and 174 s wall through signoff. The planted fault
``calibration_rounding_swap`` compares the two counts of step 6 the wrong way
round after a dropped bit 0. On a patched copy ``python3
benches/calibration.py`` read failures = 14, residuals of 0.37 to 0.42 mV
(beyond the bounds of 0.355 mV at 1 LSB and 0.381 mV at 1.15 LSB), and
codes of 1 in place of 0 beyond the negative end of the range.

Real-number model of the modulator
----------------------------------

The model ``kapmod_model`` in ``model/kapmod.sv`` advances on the two clock
edges, with the integrator states ``y1`` and ``y2`` in differential volts at
the op-amp outputs and the decision d taken as +1 or -1. Clock n is phase 1
(clk high) followed by phase 2. Each integrator is the same leaky,
gain-scaled accumulator with linear settling, slewing and clipping::

    I(y, u, c) = clip(y + clip((leak - 1) y + (1 - settle) u + c, slew), range)

The value inside the outer clip is kept as ``y1_ideal`` and ``y2_ideal``.
Every clock at which it lies beyond +-range, so that the integrator clips,
adds one to ``clips1`` or ``clips2``.

At the falling edge that ends phase 1, opamp2 has integrated, the comparator
decides and Cs1 holds its input sample::

    y2[n] = I2(y2[n-1], inter2 ys[n-1] - fb2 vref d[n-1] + (1.5 inter2 + fb2) offset2, 0)
    d[n]  = +1 if y2[n] + offset_comparator > 0, else -1
    x[n]  = xin + noise_gain1 offset1 - (k - 32) trim_lsb + noise_rms g[n]

At the rising edge that ends phase 2, opamp1 has integrated and Cs2 takes its
output::

    y1[n] = I1(y1[n-1], gain1 x[n] - fb1 vref d[n-1], k_int r[n])
    ys[n] = y1[n] + k_dir r[n]

Here xin is 0 while cal_short is high, k is the trim code, r is ``ripple``
sampled at the start of phase 2, and g[n] is a unit Gaussian draw from
``$dist_normal`` with the seed of ``+seed``. Both integrators of clock n use
d[n-1], but opamp2 integrates before d[n] is made and opamp1 after it, so
Cfb1 lags the latest decision by a clock and Cfb2 does not. With the nominal
coefficients the loop has NTF = (1 - z^-1)^2 and STF = z^-1. The bitstream
takes d[n] at the falling edge and holds it until the next one.

The following points of the model are not obvious from the parameter table:

* ``noise_rms`` is the rms of one draw a clock. A white draw leaves 1/256 of
  its power in the 16 kHz band, so the in-band figure is noise_rms/16.
* opamp2's offset is integrated through Cs2, Cfb2 and C_CM2 = Cs2/2, hence
  the factor 1.5 inter2 + fb2 (1.25 nominal).
* A supply coupling k_int is integrated like the input, so it reaches the
  input as k_int r / gain1. With 10 mV of ripple the spur stays below
  -80 dBFS only for abs(k_int) under 2.5e-3 (1e-3 reads -88.0 dBFS). The
  direct part k_dir enters after the first integrator and is shaped by
  1 - z^-1, so 1e-2 of it reads -130.2 dBFS at 1 kHz.
* The trim term counts from code 32 as the trimdac does (see Trim
  convention), so code 32 adds nothing and noise_gain1 offset1 is the
  input-referred offset before calibration. ``tests/test_model.py`` reads the
  input back from the bitstream at codes 0, 32, 33 and 63 to within 42 uV,
  which half a step (0.175 mV) would exceed.
* The per-clock check of the modulator bench (``kapmod/modulator.py``)
  predicts each increment from the same two equations on the recorded bits,
  with the offset2 term and the trim at code 32. Leaving out the offset2 term
  at the 3.56 mV of tt, mismatch sample 2, reads 2.2 times the allowance on
  the synthetic loop of ``tests/test_modulator.py`` at +0.3 of full scale.
* A missing, repeated or unreadable parameter stops the model with
  ``$fatal`` naming it, and so does a non-zero ``noise_rms`` without a seed.

SNDR measurement
~~~~~~~~~~~~~~~~

``kapmod/sndr.py`` maps a 0/1 stream to -1/+1, applies a Hann window over
the whole record and takes an FFT. Full scale is a sine of amplitude 1 in
the -1/+1 stream. The tone's power is the sum over its bin and the three
bins on either side. Noise and distortion are every other bin from bin 1 to
the band edge, leaving out DC and its three bins. Their mean level is also
taken for the bins under the tone and DC, so that a white floor reads its
whole in-band power. A spur is read over the same seven bins as a tone.

The tone must complete a whole number of cycles in the record. A tone off
its bin leaks well past three bins under the Hann window, and that leakage
would be counted as noise, so ``sndr`` raises an error naming the tone's
distance from its bin and the bin spacing when the distance exceeds 1e-6 of
a bin, where the leakage lies about 150 dB below the tone. A sine of
amplitude 0.5 at 1001.3 Hz with 100 uV rms of white noise (NumPy seed 1),
over 2^16 samples at 8.192 MHz, read 72.9 dB in ``sndr`` without the check
against the 95.1 dB that the noise sets, and is now refused. The same noise
under a 1000 Hz tone, on bin 8, reads 95.2 dB. A spur's level in dBFS is
still read off a bin, because its lobe holds its power to within 0.05 dB.
The tests in ``tests/test_sndr.py`` hold the measure to known tones and
white noise, and ``tests/test_model.py`` holds the model to the loop figures
below.

The sndr bench driver, ``python -m kapmod.sndr_bench PARAMS --out DIR``
(``$SIGNOFF_DIR`` by default), compiles the model with ``model/sndr_tb.sv`` in
Icarus and runs one record per amplitude. A record is 2^17 clocks after 1024
settling clocks, so a bin is 62.5 Hz and the tone sits on bin 17
(1062.5 Hz). The sweep covers -80, -60, -40, -20, -12, -9 and -7 to 0 dBFS
with seed 1, and a last record carries 10 mV of 1 kHz (bin 16) on
``ripple`` with no input. ``model/sndr_tb.sv`` prints each integrator's peak
and its clip count over the recorded clocks. An amplitude counts toward the
peak only when neither integrator clipped, that is when both peaks stay
inside range1 and range2, the swings measured at the corner. The bench fails
when no amplitude counts.

.. list-table::
   :header-rows: 1

   * - Figure
     - Content
   * - ``sndr_at_m6_db`` and the like
     - SNDR at each amplitude (``p0`` for 0 dBFS)
   * - ``clips1_at_m6``, ``clips2_at_m6``
     - clocks at which each integrator clipped in that record
   * - ``counted_at_m6``
     - 1 where the amplitude counts toward the peak, else 0
   * - ``peak_sndr_db``, ``peak_amplitude_dbfs``
     - highest SNDR over the counted amplitudes, and its amplitude
   * - ``y1_peak_v``, ``y2_peak_v``
     - both integrators' peaks at that amplitude
   * - ``shaping_db_per_decade``
     - slope of the noise floor from 30 to 300 kHz at that amplitude
   * - ``ripple_spur_dbfs``
     - level of the 1 kHz line in the ripple record
   * - ``cpu_seconds``
     - CPU time of the driver and its Icarus runs

``sndr_sweep.txt`` holds the same rows for plots, with the columns
amplitude_dbfs, signal_dbfs, sndr_db, y1_peak_v, y2_peak_v, clips1, clips2
and counted. The driver exits non-zero when Icarus fails, the model stops on
a parameter, a record is missing, garbled or short, a clip count or peak is
not printed, or an SNDR is not finite.

Model figures with nominal parameters
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from the model with the nominal parameters in
``model/nominal_params.txt``, not from characterised block figures, and show
only that the model and the measure behave as the loop should. The trim is
counted from code 32 in every run below.

With no input noise, DC inputs of +0.15 V and -0.15 V (+-0.3 of full scale)
give 0.6523 and 0.3477 over 256 clocks after 16 settling clocks, and
0.6484 to 0.6523 and 0.3477 to 0.3516 for every start from 16 to 64 clocks.
The transistor modulator reads 0.648 and 0.352. At -6 dBFS with the clip
levels raised to 10 V, the first integrator peaks at 0.677 V (1.35 of full
scale), just inside range1 = 0.69 V. These are Icarus runs of
``model/sndr_tb.sv`` (``+dc=0.15``, ``+dc=-0.15`` over 320 clocks, and
``+amplitude=0.25`` over 2^16 clocks).

The sweep was run as ``python -m kapmod.sndr_bench model/nominal_params.txt
--out DIR`` and again on a copy with ``noise_rms = 152e-6``
(9.5 uV in band), the thermal noise budget. The clip counts are those of
range1 = 0.69 V and range2 = 0.55 V, the plan's budgets.

.. list-table::
   :header-rows: 1

   * - Amplitude (dBFS)
     - SNDR, no noise (dB)
     - Clipped clocks y1, y2, no noise
     - SNDR, 9.5 uV in band (dB)
     - Clipped clocks y1, y2, 9.5 uV
     - Counted
   * - -80
     - 23.3
     - 0, 0
     - 11.2
     - 0, 0
     - yes
   * - -60
     - 45.1
     - 0, 0
     - 31.3
     - 0, 0
     - yes
   * - -40
     - 67.2
     - 0, 0
     - 51.5
     - 0, 0
     - yes
   * - -20
     - 87.8
     - 0, 0
     - 71.6
     - 0, 0
     - yes
   * - -12
     - 95.6
     - 0, 0
     - 79.6
     - 0, 0
     - yes
   * - -9
     - 97.9
     - 0, 0
     - 82.5
     - 0, 0
     - yes
   * - -7
     - 99.4
     - 0, 0
     - 84.5
     - 0, 0
     - yes
   * - -6
     - 97.8
     - 0, 0
     - 85.5
     - 0, 0
     - yes
   * - -5
     - 75.2
     - 35, 0
     - 75.0
     - 33, 0
     - no
   * - -4
     - 67.4
     - 74, 16
     - 69.1
     - 89, 9
     - no
   * - -3
     - 63.6
     - 165, 62
     - 61.4
     - 190, 71
     - no
   * - -2
     - 62.0
     - 265, 338
     - 62.1
     - 335, 396
     - no
   * - -1
     - 63.6
     - 913, 4946
     - 63.0
     - 905, 4904
     - no
   * - 0
     - 43.7
     - 1192, 24506
     - 43.7
     - 1229, 24495
     - no

Without noise the peak over the counted amplitudes is 99.4 dB at -7 dBFS,
with the integrators at 0.652 V and 0.474 V. With noise it is 85.5 dB at
-6 dBFS, with the integrators at 0.678 V and 0.515 V, which is the 85 dB
that the noise budget gives at -6 dBFS. From -5 dBFS up the first
integrator clips, and from -4 dBFS the second as well, so the nominal range
leaves no headroom above -6 dBFS. At 0 dBFS the second integrator clips at
about one clock in five and the SNDR is 43.7 dB. The noise floor rises at
40.7 dB a decade between 30 and 300 kHz (38.2 dB with noise). With k_int and
k_dir at 0 the ripple record reads -351.4 dBFS without noise, because with
the trim at code 32 and no offset the input is exactly 0 and the bitstream
repeats, and -105.3 dBFS with noise, which is the floor in the seven bins
and not a spur.

A sweep of fifteen records of 2^17 clocks took 44.7 to 53.2 s of CPU time
in three runs on the nominal file and 51.1 s with noise, one run at a time
on a shared machine. The driver before the sweep reached 0 dBFS, thirteen
records ending at -2 dBFS, took 44.1 and 47.0 s on the nominal file in the
same way. A single record takes 2.6 to 3.1 s in Icarus, so the records at
-1 and 0 dBFS add about 6 s, and the clip counts add nothing measurable.

Parameters of the real-number model
-----------------------------------

``kapmod/characterise.py`` gives the real-number model its parameters at a
corner and mismatch sample. It runs as a command bench with ``cell =
"opamp1"``, so its decks in ``benches/characterise/`` include the corner's
header and the extracted opamp1 from signoff and the other cells as
schematics. It prints every parameter as ``name = value``, writes the same
lines to ``model.params`` in the run folder, and writes the fit residuals,
the noise split and the deck times to ``characterise.log`` beside them. It
exits non-zero when ngspice stops or prints an error, when an output file is
missing or short, when a clock has no DAC bit, when a fit has too few clocks,
or when a figure is not finite.

The integrator deck holds clockgen, bias, sc1, trimdac, opamp1, sc2 and
opamp2 with forced DAC bits and known differential inputs. Clocks 0 to 15
repeat the bits 1, 0, 0, 1 of the psrr bench with the input at zero, and a
second run of those clocks carries the psrr bench's 110 mV supply step.
Clocks 16 to 23 vary the input from -0.4 to +0.4 V against the bits. In
clock 24 both integrators take a step of about 0.45 V, and its phase 1 and
phase 2 are each held one period longer. The trim code moves from 32 to 48
at clock 7, and a 2 mV source in series with each op-amp's plus input is
switched in at clock 10 (opamp1) and clock 12 (opamp2) while that op-amp is
off. Each op-amp output is read 1.25 ns before its phase ends, and the
inputs, bits and reference are read in the middle of their phase.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Measured from
   * - gain1, fb1, leak1
     - least-squares fit of each clock's increment of the first integrator to
       the input, vref times the bit, the previous state, a constant, the
       trim step and the opamp1 source, over the clocks with both states
       within 0.55 V and no held phase or step of the trim or source
   * - inter2, fb2, leak2
     - the same fit for the second integrator against the first
       integrator's previous state and the phase 2 bit
   * - trim_lsb
     - the constant's change from code 32 to 48, divided by 16 and by gain1
   * - noise_gain1
     - the first integrator's increment per volt of the opamp1 source,
       divided by gain1
   * - offset1
     - the constant at code 32 divided by gain1 and by noise_gain1. Code 32
       adds nothing in the model, as in the trimdac. The offset1 figures in
       the table below were taken under the earlier convention and carry
       half a trim step (about 0.08 mV of offset1)
   * - offset2
     - the second integrator's constant divided by its increment per volt
       of the opamp2 source (1.27 at tt), so a positive offset2 raises the
       second integrator
   * - settle1, settle2
     - in the held phases, the part of the step between the normal end of
       the phase and the end of the held phase, over the whole step
   * - slew1, slew2
     - the steepest slope of the held step after the 12 ns turn-on, times
       the 49 ns left of the phase; an estimate, not a slewing limit seen in
       the run
   * - range1, range2
     - not measured: VDD - 0.3 V, from the 0.15 V headroom to each rail of
       the plan's budget
   * - k_int, k_dir
     - the psrr split (``kapmod.psrr.analyse``) of the step run against the
       quiet run over clocks 4 to 15
   * - offset_comparator
     - a comparator deck with clockgen, bias and fblogic as its load, whose
       input falls from VDD to VDD/2 in each phase 1 with a differential
       level that ramps 16 mV a clock, then 2 mV and last 0.5 mV a clock
       around the first high decision of the ramp before. The trip point is
       midway between the last low and the first high decision of the last
       ramp, and offset_comparator is its negative, so that a decision is
       high when the input plus offset_comparator is positive
   * - noise_rms
     - an estimate from ``.noise``, see below
   * - vref
     - refp - refn at the DAC capacitors, mean over the clocks

The noise deck holds the same cells with static phases and gives opamp1 and
opamp2 noiseless dc paths (``noisy=0``) of 1 Mohm across each integrating
capacitor and from each summing node to -VDD/2, with opamp1's output common
mode held at VDD/2 through its sense node. Newton iterations from zero end in
NaN here, and gmin and source stepping fail as well, so each operating point
comes from a 100 us pseudo-transient with a 100 ns step, about 16 time
constants of the dc paths with Cint1. The driver fails unless opamp1's
output common mode is within 20 mV of VDD/2 and its summing nodes within
5 mV of VSS in both phases. In phase 2 the output is the voltage across both
Cint1 halves, whose sampled value is the charge that the clock keeps. In
phase 1 it is the sum of the voltages across the Cs1 and Cfb1 halves, each
weighted 1/2, which is that charge referred to the input through Cs1. Both
are integrated from 100 kHz to 10 GHz, and the driver fails if a spectrum
does not span that band. noise_rms is the square root of the phase 1
variance plus the phase 2 variance over gain1 squared. White over half the
clock rate, it gives noise_rms/16 in the 16 kHz band at OSR 256. The deck
runs on the sparse solver, and the driver fails if its log does not say so.
A 20 um rppd resistor read 9.29 nV/sqrt(Hz) at 1 MHz in ``.noise`` at tt, the
4kTR of its 5.21 kohm. Flicker noise between 100 kHz and 1 MHz adds about
2 % to the phase 2 variance. Flicker noise in the 16 kHz band is not counted.

The comparator deck ramps VDD to its corner value in 1 us and starts the
clock 18 periods in (2.2 us), 1.2 us after VDD has reached its level, because
the bias takes up to 0.95 us (slow) to start from its zero-current state. The
driver fails unless VDD is within 1 mV of its range at the first clock edge
and the comparator's bias node is within 1 mV of its level in the last clock.
Three ramps then find the trip point: 6 clocks of 16 mV over +-40 mV, 8
clocks of 2 mV over the step where the first ramp turned high, and 6 clocks
of 0.5 mV over the step where the second did, from 0.5 mV below a level that
was decided low to a level that was decided high. The driver reads only the
last ramp and fails unless its levels rise and its decisions change exactly
once. The deck runs at ``trtol`` 15.

Noise and comparator decks over corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from the schematic cells with the extracted opamp1,
through ``signoff sim`` of a scratch copy of ``signoff/model/kapmod.toml``
with a command bench that runs only the noise and comparator decks through
the driver's functions, one run at each corner (``--corner CORNER --samples
0``) and the two mismatch samples from a scratch row with ``samples = 2`` at
tt (``--corner tt -j 1``). That bench takes gain1 as 0.4995, the integrator
deck's tt figure, where the driver takes each corner's own fit (0.4998 at
fast, a difference of under 0.1 % in noise_rms).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - cold
     - fast
     - tt, sample 1
     - tt, sample 2
   * - noise_rms (uV a clock, estimate)
     - 285.3
     - 275.2
     - 240.5
     - 290.4
     - 291.3
     - 289.3
   * - phase 1 sampling (uV)
     - 74.0
     - 77.6
     - 64.9
     - 71.2
     - 74.0
     - 74.0
   * - phase 2, input-referred (uV)
     - 275.5
     - 264.0
     - 231.5
     - 281.6
     - 281.7
     - 279.7
   * - in band, noise_rms/16 (uV)
     - 17.83
     - 17.20
     - 15.03
     - 18.15
     - 18.20
     - 18.08
   * - offset_comparator (mV)
     - -0.25
     - 0.25
     - -0.25
     - -0.25
     - -1.75
     - 2.25
   * - VDD at the first clock edge (V)
     - 1.200
     - 1.080
     - 1.080
     - 1.320
     - 1.200
     - 1.200
   * - bias node from its last-clock level (mV)
     - 0.17
     - 0.43
     - 0.50
     - 0.00
     - 0.16
     - 0.20
   * - noise deck (s)
     - 14.7
     - 14.3
     - 15.2
     - 15.3
     - 14.4
     - 14.5
   * - comparator deck (s)
     - 31.4
     - 30.4
     - 33.1
     - 35.6
     - 33.3
     - 30.3

The two decks take 46 s at tt, against 275 s and 64 s for the earlier decks
on the same scratch bench. The noise_rms and offset_comparator rows of the
parameter table below come from the earlier decks. Every offset is read to 0.5 mV. Without mismatch
the comparator is symmetric and its trip lies within 0.25 mV of zero, where
the sign is set by numerics. The earlier decks read 0.29 mV at tt and fast
and -1.43 mV and 2.00 mV in the samples, to 0.57 mV, which overlap the
intervals above. At tt the earlier noise deck read 284.9 uV (74.0 uV phase 1,
275.1 uV phase 2), so the new figure stands 0.15 % higher. Its phase 1
figure is the same to 0.01 %, and the 0.4 uV of phase 2 come from the
summing nodes, which the 100 Mohm paths left at 14.9 mV through junction
leakage and the 1 Mohm paths leave at -0.7 mV, and from the 100 Mohm paths'
own noise, which is gone. A pseudo-transient of 1 ms instead of 100 us gave
the same operating point to 0.04 uV and the same noise to 0.01 %. The
trapezoidal sum over the log-spaced points reads 0.6 % above a power-law
integral between the points in phase 2 and 0.3 % in phase 1, as it did
before.

Comparator clocked before the bias had started
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first comparator deck started its clock at 977.6 ns, while its 1 us
supply ramp was still at 1.056 V at slow and cold and the bias had not
started. Run on its own at slow and at cold (ngspice on the deck with each
corner's header and netlist from ``signoff sim``), it took its first decision,
at -48 mV, high, and stopped with "comparator trip outside the coarse ramp".
The earlier characterisation runs never reached the comparator there,
because they stopped in the integrator fits first. The clock now starts
18 periods in, and the driver checks the supply and the bias at the first
edge, as described above.

Cost of the noise and comparator decks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The noise deck's 20 ms pseudo-transient with a 1 us step ran four times a
run, once for each ``op`` and again for each ``noise``, which computes its
own operating point, so the deck took 275 s at tt. Its 100 Mohm dc paths set
a 0.6 ms time constant with Cint1 and could not be made smaller while they
made noise. Marked noiseless, they are now 1 Mohm and shape the noise only
below about 30 kHz, under the integrated band, and a 100 us pseudo-transient
settles them. The deck takes about 15 s.

The comparator deck spent about 2.3 s a clock on 28 clocks at tt (about 500
time points a clock, nearly all within 5 ns of a clock edge). Three ramps of
6, 8 and 6 clocks replace the two of 12 and 16, for a finer step (0.5 mV
against 0.57 mV), and ``trtol`` 15 cuts the time a clock by about a third.
With the three ramps, ``trtol`` 100 stopped at tt with a time step too small
on node vdd in the clocks, and at cold both the default ``trtol`` 7 and
``trtol`` 25 stopped the same way in the supply ramp at 0.43 us, which the
first deck had passed. That deck ran its first transient without a reset
before it, which is the only difference in the ramp. Only
``trtol`` 15 was then run at all four corners and in both samples, and it ran
through in each. Its margin against such a stop is not known. The last ramp
first ended on its last rising clock edge, so its last decision, the level
already decided high, was not read, and the driver found no high decision in
both samples. It now runs half a period on.

The figures below are from ``signoff sim`` of a scratch copy of
``signoff/kapmod.toml`` with this command bench, on the schematic cells with
the extracted opamp1, one run for each column. The samples are the first two
mismatch draws at tt. The tt column was run before the pseudo-transient step
was cut from 10 us to 1 us, and the other columns after. At slow and cold
the driver failed, as it must when a fit cannot be made: the first two
clocks after the idle phase 2 move the first integrator 0.34 V (slow) and
0.42 V (cold) above the schedule, the second integrator then runs into its
rail, and too few clocks stay inside 0.55 V to fit. Slow and cold have no
figures until the deck's first clocks are fixed.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - fast
     - tt, sample 1
     - tt, sample 2
   * - gain1
     - 0.4995
     - 0.4998
     - 0.4995
     - 0.4995
   * - fb1
     - 0.5050
     - 0.5054
     - 0.5050
     - 0.5052
   * - leak1
     - 0.99891
     - 0.99895
     - 0.99888
     - 0.99889
   * - settle1
     - -1.3e-4
     - -1.0e-4
     - -1.4e-4
     - -1.6e-4
   * - slew1 (V)
     - 3.55
     - 3.33
     - 3.54
     - 3.42
   * - range1 (V, not measured)
     - 0.90
     - 1.02
     - 0.90
     - 0.90
   * - inter2
     - 0.4988
     - 0.4992
     - 0.4996
     - 0.4988
   * - fb2
     - 0.5068
     - 0.5048
     - 0.5077
     - 0.5067
   * - leak2
     - 0.99768
     - 0.99800
     - 0.99840
     - 0.99785
   * - settle2
     - -1.7e-5
     - -1.2e-5
     - -1.4e-5
     - -3.5e-5
   * - slew2 (V)
     - 2.62
     - 2.43
     - 2.13
     - 2.53
   * - range2 (V, not measured)
     - 0.90
     - 1.02
     - 0.90
     - 0.90
   * - offset1 (mV)
     - 0.101
     - 0.107
     - 2.032
     - 1.620
   * - noise_gain1
     - 2.150
     - 2.100
     - 2.143
     - 2.138
   * - offset2 (mV)
     - 0.002
     - 0.005
     - -1.331
     - 3.560
   * - trim_lsb (mV)
     - 0.361
     - 0.360
     - 0.358
     - 0.358
   * - offset_comparator (mV)
     - 0.29
     - -0.29
     - -1.43
     - 2.00
   * - k_int
     - 9.5e-5
     - 6.0e-5
     - -6.1e-5
     - 5.1e-6
   * - k_dir
     - -5.0e-4
     - -3.2e-4
     - -8.6e-4
     - -6.9e-4
   * - noise_rms (uV, estimate)
     - 285
     - 289
     - 291
     - 289
   * - vref (V)
     - 0.500
     - 0.500
     - 0.500
     - 0.500

At tt the noise estimate splits into 74 uV a clock from phase 1 sampling,
close to the 76 uV of 2kT(Cs1 + Cfb1 + Ctrim)/Cs1^2, and 275 uV from phase 2,
where opamp1's 12 nV/sqrt(Hz) at the Cint1 output stays flat to about
100 MHz. The in-band figure is 17.8 uV at 27 C, against the plan's 9.5 uV at
85 C. The supply split reads 62.0 dB at tt, 65.0 dB at fast and 57.9 and
59.9 dB in the samples as a rejection figure over its 10 clocks, against
74.4 dB at tt from the psrr bench over 16 clocks. The difference was not looked into. The input-referred
offset at code 32 is 36 uV at tt without mismatch, and 4.18 mV and 3.28 mV
in the two samples.

One run of the driver at tt took 407 s for the integrator deck (29 and 16
clock periods after an idle phase of 8 periods), 38 s for the noise deck
with the 10 us pseudo-transient step and 68 s for the comparator deck
(28 clocks), 8.6 core-minutes in all, on a machine running six ngspice
processes. With the 1 us step the noise deck takes 300 to 309 s, and a run
of the driver 12 core-minutes (fast: 355 s, 309 s and 64 s). The aim was
3 core-minutes a corner. About 700 time points a clock at reltol 1e-4 and
gear set the integrator deck's cost, and the comparator deck spends about
2.4 s a clock on its clockgen and fblogic.

At slow and cold the driver stops in its fits ("3 clocks for 4 terms" and
"2 clocks for 4 terms"). The first two clocks after the idle phase 2 leave
the first integrator about 0.34 V (slow) and 0.42 V (cold) off the schedule
of the forced bits, the second integrator then runs into its rail near
1.03 V, and too few clocks stay inside the 0.55 V fit window. Cancelling the
state at the end of the idle phase did not help, because that state is about
0 V and the error arises in clocks 0 and 1. The model rows therefore stay
out of ``signoff run``, and ``make characterise`` and ``make sndr`` run them
one corner at a time.

Integrator deck driven through the feedback logic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first integrator deck forced the DAC bits from sources whose windows
ended 59.3 ns after the clock edge, while p1 falls about 62 ns after it. The
DAC switches therefore opened while the bottom plate was still held and
sampled a channel charge that depends on the bit, which is why the deck read
fb1 0.5050 and fb2 0.5068 against 0.4996 and 0.4992 fitted on the running
loop. The deck now drives the DAC through ``fblogic`` itself, with q and qb
given as return-to-zero levels gated by the deck's own p1b through 5 kohm,
and the bit schedule makes the decision of clock k the bit that both
integrators use in clock k+1, as in the loop. Its clocks also started 10
periods after time zero (1.22 us, 0.22 us after VDD reaches 1.08 V at slow;
14 periods since "Input pairs out of saturation with fast transistors at 85 C"),
and the fits and the supply step leave out the first 4 clocks, so that the
bias has started and the common-mode loops have refreshed. The deck runs at
reltol 1e-3 with ``trtol`` 25 and a 2 ns maximum step (a 4 ns step stopped
the supply-step run at tt with a time step too small on vdd).

After the supply-step clocks each integrator runs staircases of about 0.1 V
a clock towards either rail, and its swing is the level at which the
per-clock gain falls 1 % below the small-signal fit (states under 0.55 V),
read on both sides. range1 and range2 are the smaller side, and gain, feedback
and leak are fitted within that range or 0.9 V, whichever is smaller.

The figures below come from ngspice runs of the deck on the schematic cells
with the extracted opamp1, with the corner headers that ``signoff sim`` wrote
for ``signoff/model/kapmod.toml``, and the integrator lines of the driver
applied to their output. They were made before the merge with the cheaper
noise and comparator decks, and the whole driver was not run on them.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
   * - gain1, fb1
     - 0.49934, 0.49925
     - 0.49877, 0.49873
   * - inter2, fb2
     - 0.49865, 0.49901
     - 0.49797, 0.49825
   * - range1 (V), positive and negative side
     - 0.943 (+0.943, -0.949)
     - 0.783 (+0.796, -0.783)
   * - range2 (V), positive and negative side
     - 0.928 (+0.928, -0.933)
     - 0.791 (+0.791, -0.801)
   * - offset1, offset2 (uV)
     - 16, -2
     - -16, -11
   * - trim_lsb (mV), noise_gain1
     - 0.355, 2.058
     - 0.358, 2.129
   * - k_int, k_dir
     - 1.27e-4, -4.54e-4
     - -2.7e-5, -1.66e-4
   * - deck time, quiet and supply-step runs (s)
     - 88 + 24
     - 87 + 24

fb1 and fb2 now stand 0.07 % and 0.04 % below the running loop's fit at tt.
At fast the deck failed, as it must when a swing cannot be read: the first
integrator's downward staircase reached only -1.04 V and its gain never
dropped by 1 %. The next note takes the deck through every corner.

After the merge, ``make characterise CORNER=tt`` ran the whole driver and
printed every parameter (the tt column above, noise_rms 285.4 uV, 17.84 uV
in band, offset_comparator -0.25 mV) in 186 s: integrators 127 s, noise
19 s and comparator 40 s, with a second run beside it. ``make characterise
CORNER=cold`` stopped in the integrator deck at 2.5 us with a time step too
small on node vdd, at the deck's reltol of 1e-3.

Characterisation at every corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Three changes brought the integrator deck through every corner. At fast the
first integrator's downward staircase reached only -1.04 V without losing
1 % of its gain, so the schedule has two more clocks there, and two more in
the second integrator's downward staircase, which in mismatch sample 1 at tt
reached only -0.91 V. At cold the quiet run stopped at 2.51 us with a time
step too small on node vdd. Such stops come at clock edges (2.51, 7.39 and
8.06 us are within 2 ns of an edge) and, in the comparator deck, in the
supply ramp near 0.45 us where clockgen's cross-coupled pair settles, and
they move with any numerical change: 1 Tohm from every node to ground, 100 pF
on vdd and trtol 7 each ran through one of them and stopped at another. The
decks therefore repeat a run that stops short at a tighter tolerance and
print each repeat, and the supply pair always runs at one tolerance.

A null pair shows why the last point matters. In a copy of the deck at tt
(before the latch fix of the next note), a second quiet run of the first 14
clocks, differing only in its maximum step (1.9 against 2 ns), fitted with
the step run's supply as a rejection figure, reads k_int 1.3e-5, k_dir
1.4e-4 and 73.8 dB, against 1.27e-4, -4.54e-4 and 58.9 dB from the supply
pair itself: k_int stands ten times above its floor, k_dir only three. A
quiet partner at reltol 1e-4 against the quiet run at 1e-3 reads k_dir
1.2e-3, so a pair of mixed tolerances would have given noise for the figure.
k_int and k_dir enter only the ripple spur, a stretch row; the supply
rejection is judged by the psrr bench.

The parameters below come from ``make characterise CORNER=...`` at each
corner and from ``signoff sim`` of the same bench in mismatch samples 1 and 2
at tt, all with the latch fix of the next note, the schematic cells and the
extracted opamp1. The run times are wall seconds of single-threaded ngspice
with five or six runs side by side on eight cores.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - cold
     - fast
     - tt, sample 1
     - tt, sample 2
   * - gain1, fb1
     - 0.49934, 0.49924
     - 0.49877, 0.49874
     - 0.49876, 0.49871
     - 0.49960, 0.49952
     - 0.49928, 0.49926
     - 0.49927, 0.49940
   * - leak1
     - 0.99856
     - 0.99811
     - 0.99807
     - 0.99883
     - 0.99852
     - 0.99851
   * - inter2, fb2
     - 0.49863, 0.49896
     - 0.49796, 0.49825
     - 0.49855, 0.49889
     - 0.49915, 0.49950
     - 0.49950, 0.49988
     - 0.49866, 0.49889
   * - leak2
     - 0.99748
     - 0.99682
     - 0.99770
     - 0.99781
     - 0.99834
     - 0.99769
   * - settle1, settle2 (1e-5)
     - -7.7, 0.3
     - 17.5, 0.6
     - -7.9, -1.3
     - 5.3, 0.5
     - -4.9, -1.8
     - -5.3, 1.5
   * - slew1, slew2
     - 3.57, 1.89
     - 2.77, 2.62
     - 2.44, 2.16
     - 3.40, 0.47
     - 3.44, 1.91
     - 3.27, 2.22
   * - range1 (V), positive and negative side
     - 0.945 (+0.945, -0.951)
     - 0.780 (+0.796, -0.780)
     - 0.873 (+0.882, -0.873)
     - 1.087 (+1.088, -1.087)
     - 0.946 (+0.947, -0.946)
     - 0.953 (+0.953, -0.957)
   * - range2 (V), positive and negative side
     - 0.923 (+0.923, -0.933)
     - 0.789 (+0.789, -0.801)
     - 0.900 (+0.900, -0.914)
     - 0.865 (+0.865, -1.034)
     - 0.983 (+0.996, -0.983)
     - 0.922 (+0.946, -0.922)
   * - offset1, offset2 (uV)
     - 9, 1
     - -7, -7
     - -15, -4
     - 1, 7
     - 2044, -1363
     - 1602, 3596
   * - offset_comparator (mV)
     - -0.25
     - +0.25
     - -0.25
     - -0.25
     - -1.75
     - +2.25
   * - trim_lsb (mV), noise_gain1
     - 0.353, 2.058
     - 0.361, 2.133
     - 0.349, 2.096
     - 0.358, 2.085
     - 0.352, 2.066
     - 0.354, 2.081
   * - k_int, k_dir (1e-4 per volt)
     - 0.91, -3.09
     - 0.15, -3.11
     - -0.48, 2.83
     - 0.78, -2.31
     - -0.82, -9.93
     - -0.20, -5.56
   * - noise_rms (uV a clock, estimate)
     - 285.4
     - 275.6
     - 240.8
     - 290.4
     - 291.4
     - 289.4
   * - bias diode above its level at the first edge, and at the end of
       the last clock left out of the fits (mV)
     - 29.1, 2.3
     - 34.6, 4.2
     - 59.0, 5.4
     - 3.0, 0.2
     - 25.8, 2.1
     - 31.6, 2.5
   * - run time: integrators, noise, comparator (s)
     - 141, 17, 40
     - 133, 18, 40
     - 146, 21, 50
     - 133, 18, 42
     - 120, 19, 40
     - 582, 25, 44
   * - repeats
     - none
     - none
     - none
     - none
     - none
     - quiet and step runs at 1e-4

In sample 2 at tt the quiet run stopped at 8.06 us at reltol 1e-3 and at
7.39 us at 5e-4, both at clock edges, so both runs of the pair went to 1e-4
and the run took 651 s (10.9 core-minutes). The other runs cost 179 to
217 s, 3.0 to 3.6 core-minutes, against the 3 asked. k_int and k_dir at tt
moved by up to 1.5e-4 from the figures before the latch fix, within the null
pair's floor for k_dir.

Half-delay latch of the feedback logic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the integrator deck's maximum step at 1.9 ns, its supply-step run at tt
gave the first integrator the wrong DAC bit in clock 6, and the supply split
read k_int 1.28 and k_dir -10.5 per volt, against 1.3e-4 and -4.5e-4 from the
run at 2 ns. The quiet run and the supply-step run differ only in VDD, so the
difference was read as the supply's and no fit failed.

Cause: the half-delay latch of ``fblogic`` that holds d1 for the first DAC is
a pair of clocked inverters, and both had their clocked devices next to the
output node m. p2b rises one inverter delay before p2 falls, so at the end of
each phase 2 both inverters are briefly off. In the pattern d1 = 1 then 0 the
keeper's inner node kn stays discharged from the 1, and when p2b rises it
connects m to kn. Saving m in a copy of the run (tt, step run, clocks 1 to 6,
schematic cells with the extracted opamp1) showed m go from 1.23 V to 0 V at
the edge of clock 6, so d1 turned to 1. The same run without the supply step
held the bit, so the fault is marginal: it depends on the edge timing and on
the simulator's steps.

Fix: the clocked devices now sit at the rails and the data devices at m, with
the same sizes, so m meets no inner node while its data device is off. In
the same copy, m then stays between 1.226 and 1.245 V at that edge, d1 stays
0, and the clock kick on m at the other edges falls from up to 0.22 V above
VDD to 0.11 V. The characterisation driver now also compares the bits of
both runs of the supply pair clock by clock, and it fails where they differ.
On the run folder of the faulty latch it reads "the supply step run's bit d1
differs from the quiet run's at clock 6".

Cost of the characterisation, start-up common mode and the supply pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Where the time goes. The integrator deck's quiet run at tt, run by hand with
``rusage all`` at 37dfd03, spent 116.2 s of its 127.6 s of analysis loading
the device equations (46,702 iterations over 9,084 accepted and 1,618
rejected time points). A clock takes about 140 time points: about 70 within
5 ns after its two edges, where the switched op-amps turn on and off, and
most of the rest at the 1.9 ns maximum step. The same run took 90.4 s with
five runs side by side, so the machine's load moves a run's time by a third.
In that run abstol 1e-10 took 84.9 s, vntol 1e-5 89.1 s and chgtol 1e-15
133.6 s, and method=trap stopped at 1.41 us with a time step too small on
node vdd; none of them is taken.

Noise deck. Its two operating points come from a pseudo-transient of 100 us.
A 1 us step instead of 100 ns gave the same noise in both phases to 1e-8 of
the figure at all four corners, in 6.5 s instead of 17.5 s at tt.

Comparator deck. It now starts from the operating point at full VDD, with
the clock one period later, instead of a 1 us supply ramp and 2.2 us of
waiting for the bias. That also removes the stops in the supply ramp at cold
(0.43 to 0.45 us). The trip reads as before at all four corners. With four
runs side by side the deck took 34 to 36 s, against 40 to 50 s from the ramp
in earlier runs. The two coarse ramps at reltol 1e-3 took it to 21 to 22 s,
but at fast they bracketed the trip wrongly and the fine ramp found none,
even with the second ramp started one step below the first's bracket, so all
three ramps keep the header's tolerance.

Integrator deck from the operating point. Started the same way, the deck
gave the parameters of the ramped start at tt and fast, but offset2 170 uV
against -7 uV at slow, and at cold offset1 288 uV, trim_lsb 0.418 mV and
k_dir -7.1e-3 per volt, against -15 uV, 0.349 mV and 2.8e-4 from the ramp. From the operating point opamp1's
output common mode sits at 1.09 V, at the rail, and comes back to 541 mV
only by clock 13. The integrator deck keeps its ramp.

Start-up of opamp1's common mode. Even from the ramp, opamp1's output common
mode (at the end of phase 2) and its summing node are still settling in the
clocks that the fits use at cold and slow (``make characterise`` at each
corner, 37dfd03):

.. list-table::
   :header-rows: 1

   * - Corner
     - output common mode at clocks 0, 4, 8, 12 (mV)
     - summing node at clocks 0, 4, 8, 12 (mV)
   * - tt
     - 431, 608, 612, 612
     - 206, 25, -3, -7
   * - slow
     - 331, 514, 559, 563
     - 128, 41, 4, -5
   * - cold
     - 299, 360, 489, 532
     - 110, 26, 23, 2
   * - fast
     - 576, 670, 670, 670
     - 306, 21, -4, -7

The trim step (clock 7) and the two probes (clocks 9 and 11) fall inside
that settling at cold. A copy of the deck with its schedule eight clocks
later (fits from clock 12), run in mismatch samples 1 and 2 at cold, moved
trim_lsb from 0.3454 to 0.3496 mV and from 0.3403 to 0.3564 mV, noise_gain1
from 2.084 to 2.104 and from 2.052 to 2.107, and offset2 by 4 % and 2 %; the
gains and leaks moved by under 1.2e-4. That schedule was not kept: under the
forced bits the integrators drift with their offset for eight more clocks,
and in all four mismatch samples (tt and cold, 1 and 2) a staircase then
ended without reaching its rail. The fits therefore still start at clock 4,
and the settling stayed open until the held first phase described in
"Warm-up of the integrator deck" below.

Staircases in mismatch. In mismatch samples 1 and 2 at cold the swing
measurement failed at 37dfd03: in sample 1 the first step after a jump of
0.5 V read 1.4 % low (and 2.9 % low on the other side) while the next steps
read full gain, and in sample 2 the second integrator's downward staircase
took steps of only 0.07 V, because the first integrator, held at -0.7 V, had
drifted 50 mV with its offset by clock 19, and ended at -0.873 V without
losing 1 % of gain. The first integrator is now held three clocks longer, and
a swing is read where the gain falls below 99 % for good. At fast the second
integrator's upward staircase jumps from 0.865 V to its rail at 1.277 V
without a step in between; there a clipped clock that rose by a hair had been
read as the step beyond the swing (0.851 V in the table below). A clock at
the rail now counts as such a step when it sags by less than 2 mV, and the
log names a swing read across a jump to the rail as a lower bound.

The supply pair from a snapshot, tried and withdrawn. The quiet run and the
supply-step run share every clock before the step, so a version of the deck
paused a quarter period before the step, saved a snapshot (``snsave``), and
let both runs load it (``snload``), alter the step source's last level (to
zero for the quiet run) and run on. With both runs loaded that way, a 1 uV
null pair read k_int 2.8e-9 and k_dir 1.1e-9 per volt at tt (157 dB) and
6.7e-8 and 8.7e-8 at fast (132 dB), against 60.4 and 56.8 dB from the 110 mV
step; with the quiet run simply running on, the runs parted from the
snapshot on at fast (floor 54.9 dB against 50.5 dB), and a B-source gate on
the step did the same with no step at all. A null pair of this kind does not
show the error of the time steps that both runs share: a maximum step of
1.8 ns instead of 1.9 ns moved the tt figure from 60.4 to 56.8 dB. ngspice-45
also crashed loading a snapshot of any circuit with ``rshunt`` set. The runs
by hand of that version, whose parameters the clean-clone CI run of a1e44b3
repeated digit for digit, then showed that a circuit loaded by ``snload`` no
longer runs at the header's temperature: the comparator bias diode
stepped at the snapshot from 360.6 to 380.1 mV at slow and from 385.1 to
370.1 mV at cold, both runs ended at 367.4 mV, and the slow and cold
parameters agreed to four digits (gain1 0.49891 at both), while at tt the
diode ran on without a step. An inverter with ``.temp 85`` or
``.options temp=85`` stepped in the same way. The deck is back to two runs
from zero, and no parameter of the snapshot version is used.

The parameters below come from the characterisation driver run by hand at
each corner and from ``signoff sim`` of the same bench in mismatch samples 1
and 2 at tt and cold, on the integrator deck of this revision (two runs from
zero, the first integrator held three clocks longer) before the 2 mV rail
rule, with the schematic cells and the extracted opamp1, eight runs side by
side on eight cores. The run times are wall seconds of single-threaded
ngspice.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - cold
     - fast
     - tt, sample 1
     - tt, sample 2
     - cold, sample 1
     - cold, sample 2
   * - gain1, fb1
     - 0.49933, 0.49924
     - 0.49877, 0.49874
     - 0.49876, 0.49871
     - 0.49960, 0.49952
     - 0.49929, 0.49926
     - 0.49927, 0.49941
     - 0.49867, 0.49867
     - 0.49843, 0.49870
   * - leak1
     - 0.99856
     - 0.99811
     - 0.99807
     - 0.99883
     - 0.99852
     - 0.99853
     - 0.99801
     - 0.99801
   * - inter2, fb2
     - 0.49863, 0.49896
     - 0.49796, 0.49825
     - 0.49854, 0.49890
     - 0.49916, 0.49950
     - 0.49952, 0.49987
     - 0.49869, 0.49886
     - 0.49993, 0.50079
     - 0.49883, 0.49890
   * - leak2
     - 0.99749
     - 0.99681
     - 0.99771
     - 0.99780
     - 0.99830
     - 0.99761
     - 0.99862
     - 0.99789
   * - settle1, settle2 (1e-5)
     - -7.7, 0.3
     - 17.5, 0.6
     - -7.9, -1.3
     - 5.3, 0.5
     - -4.9, -1.8
     - 3.7, 1.6
     - -3.1, -19.4
     - 22.1, 0.2
   * - slew1, slew2
     - 3.57, 1.89
     - 2.77, 2.62
     - 2.44, 2.16
     - 3.40, 0.47
     - 3.44, 1.91
     - 3.36, 2.18
     - 2.17, 1.78
     - 2.10, 1.78
   * - range1 (V), positive and negative side
     - 0.945 (+0.945, -0.950)
     - 0.780 (+0.797, -0.780)
     - 0.874 (+0.881, -0.874)
     - 1.087 (+1.088, -1.087)
     - 0.944 (+0.947, -0.944)
     - 0.956 (+0.956, -0.956)
     - 0.868 (+0.868, -0.870)
     - 0.864 (+0.872, -0.864)
   * - range2 (V), positive and negative side
     - 0.923 (+0.923, -0.933)
     - 0.791 (+0.791, -0.801)
     - 0.897 (+0.897, -0.914)
     - 0.851 (+0.851, -1.034)
     - 0.983 (+1.004, -0.983)
     - 0.927 (+0.953, -0.927)
     - 0.912 (+0.912, -0.948)
     - 0.902 (+0.937, -0.902)
   * - offset1, offset2 (uV)
     - 10, 1
     - -7, -7
     - -15, -3
     - 1, 7
     - 2044, -1363
     - 1620, 3584
     - 2173, -1404
     - 1874, 3700
   * - offset_comparator (mV)
     - -0.25
     - +0.25
     - -0.25
     - -0.25
     - -1.75
     - +2.25
     - -0.25
     - +2.25
   * - trim_lsb (mV), noise_gain1
     - 0.354, 2.060
     - 0.361, 2.134
     - 0.349, 2.097
     - 0.358, 2.085
     - 0.352, 2.065
     - 0.354, 2.060
     - 0.345, 2.082
     - 0.340, 2.052
   * - k_int, k_dir (1e-4 per volt)
     - 0.91, -3.09
     - 0.15, -3.11
     - -0.48, 2.83
     - 0.78, -2.31
     - -0.82, -9.93
     - -0.58, 1.22
     - 1.15, -5.22
     - -5.07, -27.33
   * - noise_rms (uV a clock, estimate)
     - 285.4
     - 275.6
     - 240.8
     - 290.4
     - 291.4
     - 289.4
     - 247.3
     - 243.8
   * - run time: integrators, noise, comparator (s)
     - 246, 10, 51
     - 255, 7, 45
     - 264, 9, 48
     - 256, 9, 48
     - 241, 8, 46
     - 253, 8, 48
     - 260, 9, 46
     - 358, 8, 49
   * - repeats
     - none
     - none
     - none
     - none
     - none
     - none
     - none
     - quiet run stopped at 1.77373E-06 s, repeated at reltol 5e-4

A run costs 4.9 to 5.4 core-minutes this way with eight runs side by side,
and 6.9 in sample 2 at cold, whose quiet run stopped at 1.77 us and was
repeated at reltol 5e-4; the 3 core-minutes asked are not met (pending
``model``). The transistor count is the lever that is left: the extracted
opamp1 holds 154 of the deck's 420 or so transistors, one for each drawn
finger. The supply split reads 60.6, 61.4, 60.3 and 64.4 dB at tt, slow,
cold and fast, and 57.2, 55.9, 58.7 and 45.5 dB in the samples; these are
differences of two runs from zero, whose floor was read at tt only (the null
pair of "Characterisation at every corner").

Warm-up of the integrator deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

opamp1 waits for the first clock in its on state (the idle phase 2), where
its common-mode sense capacitor is not refreshed, and at cold that capacitor
drifts by about 20 mV in half a period through the small refresh switch
(read on the sense node in a short deck run by hand). One refresh phase of
half a period restores only part of it, so at cold and slow the output
common mode crept up over the first 12 clocks. Running more clocks instead
lets the integrators drift with their offset under the forced bits, because
the bits move the first integrator in steps of 0.25 V and cannot cancel a
drift of a few mV a clock.

The integrator deck therefore holds its first phase 1 for eight more periods.
The clock still first rose at 1.222 us (1.71 us since "Input pairs out of
saturation with fast transistors at 85 C"), and clock 0 now ends eight periods
later, with the rest of the schedule unchanged from clock 0. This is the
third attempt at the warm-up, after the start from the operating point and
the schedule eight clocks later (both in "Cost of the characterisation,
start-up common mode and the supply pair"). The figures below are from the
characterisation driver run by hand with ``signoff sim`` of a scratch copy of
``signoff/model/kapmod.toml`` on revision 99d4354 and with the held phase,
schematic cells and the extracted opamp1. The common mode is opamp1's output
common mode at the end of phase 2 in clocks 7 and 13.

.. list-table::
   :header-rows: 1

   * - Run
     - trim_lsb (mV)
     - noise_gain1
     - offset1, offset2 (uV)
     - common mode at clocks 7 and 13 (mV)
   * - tt
     - 0.35252, 0.35284
     - 2.0375, 2.0365
     - 12.2, 3.9 and 15.5, -1.3
     - 610.3, 610.9 and 610.9, 610.9
   * - slow
     - 0.36032, 0.35726
     - 2.1583, 2.1518
     - -0.8, -2.2 and -16.9, -3.7
     - 551.1, 559.7 and 560.2, 560.0
   * - cold
     - 0.34692, 0.34385
     - 2.0473, 2.0166
     - -17.9, 1.5 and -14.3, -2.3
     - 459.6, 531.8 and 536.5, 536.6
   * - cold, sample 1
     - 0.34497, 0.34706
     - 2.0468, 2.0559
     - 2260, -1261.7 and 2257, -1259.1
     - 474.0, 534.7 and 538.3, 538.3
   * - cold, sample 2
     - 0.33384, 0.35111
     - 1.9748, 2.0442
     - 1906, 3765 and 1908, 3784
     - 406.9, 516.1 and 532.0, 532.6

Each cell gives the former deck first and the held phase second. At every
corner and sample run (tt, slow and cold, nominal and samples 1 and 2) the
common mode at clock 7 is within 0.6 mV of its clock 13 value, against up to
109 mV before. The largest moves are in cold sample 2, trim_lsb by 5.2 % and
noise_gain1 by 3.5 %, as the later schedule had read for that sample. At tt
nothing moved, and the gains and leaks moved by under 5e-5 at every corner.
At cold the supply split moved from 59.5 to 63.4 dB. The summing node
still starts about 220 mV high after the held phase and halves each clock,
so the fits still leave out the first four clocks. The held phase adds about
1,300 time points a run, about 10 % of the deck. A four-period hold left the
common mode at clock 7 still 4.8 mV short at cold. Fast was not run by hand
with the held phase. In the clean-clone run of revision 08bef16 its swings
read 1.097 and 1.042 V, against 1.097 and 1.049 V before, and its peak SNDR
83.76 dB against 83.92 dB.

The same runs show a limit of the characterisation in mismatch samples that
the warm-up did not cause. Under the forced bits a 2 mV offset accumulates
about 40 mV on the first integrator by clock 18, which holds it 45 mV short of
the level from which the second integrator's staircases start. In samples 1
and 2 at slow and cold the driver then stops ("1 staircase steps on the
negative side" and the like), and at tt it writes range2 of 0.44 and 0.26 V,
lower bounds read across a jump to the rail and marked as such in the log.
This was so with the former deck too. No bench of ``signoff run`` runs the
characterisation in a mismatch sample (the trim bench has its own deck), so
it touches no row, but a characterisation of a mismatch sample needs a
staircase start that follows the first integrator's drift.

Model against the running loop
------------------------------

A least-squares fit of the increments of both integrators of the whole
modulator at tt (``signoff sim signoff/kapmod.toml modulator --corner tt
--at xin=0.3 --at ncount=48``, extracted opamp1, clocks 6 to 61) on the
recorded bits reads 0.0747 V for the input term at 0.15 V (gain1 0.498),
0.2498 V for the first feedback (fb1 0.4996), 0.498 for inter2 and 0.2496 V
for the second feedback (fb2 0.4992), with residuals of 0.19 and 0.10 mV rms.
The bits line up as the model has them: both integrators of clock n take
d[n-1]. The characterisation decks read fb1 0.5050 and fb2 0.5068 at tt, 1 %
and 1.5 % above, so the per-clock check of ``kapmod/modulator.py`` with the
characterised parameters reads 3.0 and 4.2 mV at most on a run of 24 clocks
at -0.3 of full scale, 1.4 and 1.9 times what it allows (three times the
settling and leak terms plus 2 mV). The cause was not found. The decks force
the DAC bits from sources through 100 ohm with their own edges, where the
loop takes them from fblogic, which is the first difference to look at. A
coefficient error of 1 % hardly moves a fraction of ones, but the check is
meant to hold the model's equations to the transistors, so it is not in the
modulator bench's post yet.

The model with the characterised parameters of tt (noise 285 uV a clock,
17.8 uV in band) reads a peak SNDR of 84.0 dB at -2 dBFS, 80.1 dB at -6 dBFS
and a ripple spur of -98.0 dBFS (``python -m kapmod.sndr_bench`` on the
parameter file of the tt run above), and with those of fast 83.9 dB at
-2 dBFS and -98.7 dBFS. range1 and range2 are 0.9 V there (vdd - 0.3 V),
not measured, and the sweep's highest amplitude is -2 dBFS, so the peak may
lie higher.

With the deck driven through ``fblogic`` (the notes above), the model's rows
run in ``signoff run``. In the clean-clone CI run of revision 60bfd3b the
modulator's post found both integrators' per-clock increments within 3 to
11 % of what the check allows at every corner and input, and model_error
read 0 or 1/256 in all eight runs. The sndr bench, on the measured swing and
up to 0 dBFS, read peaks of 84.09 dB at -2 dBFS (tt), 82.23 dB at -4 dBFS
(slow), 84.49 dB at -3 dBFS (cold) and 83.85 dB at -2 dBFS (fast). The
amplitudes above each peak pass a measured swing and are not counted: at
slow the first integrator passes its 0.78 V in 3 clocks at -3 dBFS, and
elsewhere the second integrator passes its swing one step above the peak. Every corner keeps at least 2 dB of margin, so opamp1's phase-2
noise was left as it is.

Offset before and after calibration
-----------------------------------

The trim bench (``benches/trim.sp``, driven by ``kapmod/trim_bench.py``)
runs bias, clockgen, sc1, trimdac and the extracted opamp1, loaded by sc2 and
opamp2, with the decisions forced through ``fblogic`` as in the integrator
deck, so that the DAC switches see p1d and p2d. The bits run 1, 0, 0, 1,
both inputs sit at 0.25 V through 200 ohm and the clock starts at 1.22 us.
One transient runs through these segments of four clocks each, after 21
clocks in calibration at code 32:

.. list-table::
   :header-rows: 1

   * - Clocks
     - cal_short
     - Code
     - Use
   * - 21 to 24
     - low
     - 32
     - offset before calibration
   * - 25 to 28
     - high
     - 32
     - offset seen in calibration
   * - 29 to 33
     - high
     - 40
     - trim step
   * - 34 to 37
     - low
     - searched
     - offset after calibration

The run stops early in phase 2 of clock 33. The deck then calls the search
(``trim_search.sh``, written by the driver), which fits the clocks so far,
runs ``rtl/calibration.sv`` around the model in Icarus with the offset and the
trim step measured in calibration and the nominal values of every other
parameter, and prints the code. The deck reads it by command substitution,
sets the trim sources with ``alter`` and resumes. The searched code takes
effect from clock 34, so the residual is read in transistors, in operation,
at that code. A run that stops with a time step too small is repeated at
reltol 5e-4 and then 1e-4; a resumed run that stops is run again from the
start with the code already set, and the whole run is then fitted again.

Each clock's increment of opamp1's differential output is fitted as

  y1[n] - y1[n-1] = -fb1 vref d1[n] + (leak1 - 1) y1[n-1] + k y1[n-1]^2 + drift of the segment,

and a segment's drift divided by fb1 is its input-referred offset (Cs1 and
Cfb1 match to about 0.02 % in the characterisation, so fb1 stands for gain1).
The bits take the state through three levels in every cycle, which separates
the leak and the even term k from the drifts within the run.

Calibration against operation. In the first cut cal_short held each half of
Cs1 at its own reference in both phases, so Cs1 moved no charge while the
offset was searched. In operation each half swings between the input and its
reference, and a side carries the difference of its halves times
(refp - refn)/2 every clock, which calibration never saw. sc1 now keeps the
halves swinging in calibration: the p halves sample inp in both modes, and
while cal_short is high the n halves sample inp through their own switches
(XMc3, XMc4) in place of inn, so the differential input is zero. The trim
bench was run in the 20 mismatch samples at tt with both versions of sc1
(``signoff sim signoff/kapmod.toml trim --corner tt``, tree of revision
d335ce8 and a copy with the earlier sc1):

.. list-table::
   :header-rows: 1

   * - sc1
     - offset in operation minus offset in calibration, mean and sigma (uV)
     - largest (uV)
     - largest offset after calibration (mV)
   * - halves held at their references
     - -7, 85
     - 222
     - 0.300
   * - halves swinging in both modes
     - +2, 7
     - 18
     - 0.243

The 85 uV spread of the earlier circuit is the one the cap_cmim mismatch of
the 1,000 um² halves predicts (about 80 uV).

Start-up of opamp1's common mode. At cold opamp1's output common mode starts
near 0.29 V at clock 0 and in mismatch samples still moves by 2.2 to 5.3 mV
a clock over clocks 12 to 16, so the first counted clock is 21. The driver
fails a run whose common mode still moves by more than 2 mV a clock over the
last cycle before it (0.93 mV at most in the 80 runs, cold sample 17).

Even term. In mismatch samples at cold the increments from the two ends of
the 0.5 V cycle read up to 0.3 mV a clock below those from its middle.
Fitted without a level term, in an earlier schedule that counted from clock
17, the residual was 145 uV rms a clock in cold sample 9, and half of the
even term stood in every drift. With the term in the fit the residual is 1.2
to 34 uV rms over the 80 runs, and k (0.25 V)^2 reads -290 to +196 uV at
cold and slow and at most 50 uV in magnitude at tt and fast. The term is the same
in calibration and operation, so it moves the searched code and not the
residual's bound; it is part of the integrator's loss against level, which
the model does not hold yet.

Numerical floor. The bench was run at tt with a maximum step of 1.9 ns and,
in a copy, 2 ns. Without mismatch the offsets moved by 0.1 to 1.7 uV and the
trim step by 0.05 %. In mismatch samples 1 to 4 (offsets 0.7 to 4.3 mV) the
offset in calibration moved by up to 17.8 uV, before and after by up to
12.5 uV and the trim step by 0.6 uV a code; the codes were the same. A drift
is therefore right to about 9 uV a clock.

A slip the bench must catch. In a copy whose search took the offset with its
sign swapped, the codes moved the wrong way and the row read 1.45 to 8.61 mV
in samples 1 to 4 at tt against 0.003 to 0.100 mV.

Offset2 and the comparator's offset. The trim bench holds opamp2 as the
first integrator's load but not the loop, so the offset that opamp2 and the
comparator leave at the input through leak1 and leak2 is budgeted and not
simulated. At zero input the loop balances (1 - leak1) y1 with y1 averaging
-(1.5 inter2 + fb2) offset2 / inter2, which is about 0.01 offset2 at the
input: 37 uV with offset2 at 3.70 mV (cold sample 2 of the characterisation)
and about 0.1 mV at three sigma of offset2. The comparator's share is under
0.1 uV. The calibration of the real circuit counts the bitstream of the whole
loop, so these terms are calibrated with the rest; in the bench they can move
the code by one near a rounding boundary.

Results. The 80 runs of the trim bench in the clean-clone CI run of revision
d335ce8, which read the same to the last digit as runs of ``signoff sim
signoff/kapmod.toml trim`` at each corner on that tree:

.. list-table::
   :header-rows: 1

   * - Corner
     - largest offset before (mV)
     - largest offset after (mV)
     - operation minus calibration, mean, sigma, largest (uV)
     - codes
   * - tt
     - 6.44
     - 0.243
     - +2.0, 6.5, +17.6
     - 22 to 50
   * - slow
     - 6.62
     - 0.239
     - -2.2, 12.5, -51.0
     - 21 to 51
   * - cold
     - 6.53
     - 0.333
     - +2.8, 9.3, +26.8
     - 21 to 50
   * - fast
     - 6.34
     - 0.172
     - +0.6, 9.6, -33.7
     - 21 to 50

No search saturated. The largest residual, 0.333 mV in cold sample 9, comes
from the trim step: code 40 read 0.359 mV a code in calibration, while the
step from code 32 to the searched code 21 moved the offset by 0.341 mV a
code. That sample has the largest even term (-290 uV) and fit residual
(29 uV) of the 80.

Cost. In the clean-clone CI run of revision d335ce8, with eight runs side by
side, a run's ngspice time was 65 to 266 s, 72 to 109 s on average at each
corner. 14 of the 80 runs repeated a part after a stop with a time step too
small on node vdd, which takes a run to about 2 to 4.5 minutes. The bench
costs 116 core-minutes of the run, against about 80 planned.

Integrator loss against level
-----------------------------

The model integrated each integrator with one leak and one gain up to its
swing, so it could not show compression inside the swing. The swing was the
level at which a staircase step of about 0.1 V lost 1 % against the
small-signal fit, and the staircases had too few steps near it to fix the
loss's shape. A copy of the model read the slow peak anywhere from 78.4 to
82.3 dB depending on that shape.

The integrator deck now runs each integrator's staircases in nine outward
steps of 0.06 V at 1.08 V to 0.09 V at 1.32 V, from 0.5 V less one step, so
that five or more steps fall between 0.5 V and the swing at every corner and
the last ones pass it. After the fifth step the first integrator leaves its
level by 0.3 V for one clock and comes back. The swing is where a staircase
step loses 1 mV a clock against the small-signal fit, which is the old rule
on a 0.1 V step and does not depend on the step size.

Each integrator is fitted over its whole swing with its linear terms and a
loss that depends on its level at the end of the phase,

::

   y[n] - y[n-1] = (linear terms) - L(y[n]) + k L(y[n-1])
   L(y) = l+ (y / swing)^p for y > 0,  -l- (-y / swing)^p for y < 0

where the odd power p (3 to 41) and the carry share k (0 to 1 in steps of
0.05, one share for both sides) are the ones that leave the least residual.
The carry is the part of a clock's loss that the next clock gives back, as
the op-amp's error at its summing node returns when the next charge arrives,
so a held level loses (1 - k) L. The model integrates the same equation,
with the loss held at its swing value beyond the swing.

The table gives the loss a clock of a step arriving at 0.5 V, at 0.7 V and at
the swing, and of a held level at the swing, on the positive side (the
negative side is within 0.09 mV of it, except for the first integrator at
cold, whose negative side reads 0.81 mV at its swing). The figures are from
the characterisation of revision 4a5a711 run by hand at each corner
(``make characterise``), with the extracted opamp1.

.. list-table::
   :header-rows: 1

   * - Corner
     - integrator
     - swing (V)
     - p, k
     - at 0.5 V, 0.7 V, swing (mV)
     - held at swing (mV)
     - 0.1 mV reached at (V)
   * - tt
     - first
     - 0.956
     - 9, 0.50
     - 0.003, 0.063, 1.04
     - 0.52
     - 0.733
   * - tt
     - second
     - 0.938
     - 7, 0.45
     - 0.014, 0.144, 1.11
     - 0.61
     - 0.663
   * - slow
     - first
     - 0.801
     - 7, 0.45
     - 0.050, 0.530, 1.36
     - 0.75
     - 0.552
   * - slow
     - second
     - 0.801
     - 9, 0.55
     - 0.017, 0.346, 1.16
     - 0.52
     - 0.610
   * - cold
     - first
     - 0.888
     - 11, 0.70
     - 0.002, 0.076, 1.05
     - 0.31
     - 0.718
   * - cold
     - second
     - 0.916
     - 11, 0.35
     - 0.001, 0.058, 1.12
     - 0.73
     - 0.735
   * - fast
     - first
     - 1.097
     - 9, 0.65
     - 0.001, 0.019, 1.07
     - 0.37
     - 0.839
   * - fast
     - second
     - 1.049
     - 7, 0.40
     - 0.007, 0.071, 1.20
     - 0.72
     - 0.735

With the carry the fit's residual at tt fell from 48 to 23 uV for the first
integrator and from 46 to 13 uV for the second, against a fit of the loss at
the end level alone. The model's peak SNDR on these parameters, and on the
same parameters with the loss set to zero, reads 84.03 and 83.93 dB at tt
(-2 dBFS), 82.46 and 83.29 dB at slow (-3 dBFS), 85.42 and 85.38 dB at cold
and 83.92 and 83.84 dB at fast (-2 dBFS). Only at slow does the loss cost
the peak, 0.8 dB, where the first integrator reaches 0.1 mV a clock at
0.55 V and runs up to 0.80 V at -3 dBFS. Below the peak the thermal noise
sets the figure: 80.0, 80.3, 81.5 and 80.3 dB at -6 dBFS. The clean-clone
CI run of revision 10adfc0 read the same swings, powers, losses and peaks,
and the model run by hand on its parameters with the loss and carry set to
zero the same peaks without the loss.

Four cuts of the deck and the fit failed before this one.

* The old 1 % rule on 0.06 V steps asks for 0.6 mV, which the slow and cold
  staircases never lost on the second integrator's positive side; the swing
  is now read at 1 mV a clock whatever the step.
* With the first integrator held at the mirror level, 0.5 V + 2 steps, for
  the second integrator's positive staircase, the first sagged by 1.8 mV a
  clock at cold, the steps shrank to 0.044 V and the staircase stopped at
  0.88 V, short of the 0.92 V swing. The first is now held 30 mV higher.
* With steps of 0.08 V at 1.32 V the first integrator's staircase at fast
  stopped at 1.09 V without losing 1 mV. The step now rises by an eighth of
  the supply above 1.08 V.
* With a free carry on either side the cold fit read a carry of 3.09 mV
  against a loss of 1.99 mV on the first integrator's positive side, so a
  held level would gain. The carry share is a ratio of the integrator's
  capacitors, so it is now one number for both sides, between 0 and 1.

A slip in opamp2's common-mode reference capacitor (XC5 drawn 5.45 or 5.2 um
long instead of 8.2 um) raises its output common mode by about 0.2 V and
softens the second integrator's loss, which then hovered about 1 mV over
several steps at slow. The rule then in use, a loss above 1 mV from some step
to the last, read the swing at the rail (1.013 V on both sides) and the fit
that followed went wrong. The swing now ends where the loss first passes
1 mV on two steps in a row, or on the last step. On the same runs that reads
0.581 and 0.566 V at slow with a fit residual of 20 uV, and the four corners
of the unpatched design read the same swings as before.

The integrator deck's nine-step staircases cost the same as the former
0.1 V ones: 178 s against 175 s of ngspice time at tt, the two decks run side
by side on the same netlists.

Planted circuit fault of the model
----------------------------------

The sndr bench runs at four corners only and reads the transistors through
the characterisation, so its planted fault is a slip in a circuit that moves
the model's figure by way of a block figure. A crash is no catch. Three kinds
of slip were run by hand with the sndr bench at tt and slow (with the patch in
a copy of revision 0bc8171 and opamp1 extracted), and none made a clean
catch.

* The first integrator's feedback capacitor halves drawn at 0.75 pF, as if
  the 1.5 pF were the pair's, halve the full scale (fb1 read 0.250). The
  integrator deck's staircases are set for the nominal gains: the first
  integrator's positive staircase stopped at 0.385 V without losing 1 mV,
  and the second integrator's steps came out at 0.16 to 0.25 V, above the
  0.15 V that a staircase step may be. The characterisation stops there, as
  it did for Cint2 at 0.5 pF in an earlier cut. Slips that keep the
  staircases readable (gain1, fb1, inter2 and fb2 within about 12 %) move
  the peak by under 1 dB.
* opamp1's compensation capacitors XC1 and XC2 drawn at the 18.3 um side of
  the sense capacitors (0.5 pF instead of 1.5 pF) raised the phase 2 noise
  from 275.5 to 368.6 uV a clock at tt, 2.5 dB and not the 4.8 dB of a
  noise that follows 1/Cc. The peak read 81.45 dB at tt and 82.22 dB at
  slow: met.
* opamp1's common-mode reference diode XMB7 at twice its width, or the
  current source XMB6 that feeds it at twice its width, read 79.31 and
  79.73 dB at slow, misses of under 0.7 dB, and 83.55 and 83.99 dB at tt.

The planted fault ``opamp1_cm_reference_width`` draws XMB7, in the schematic
and the layout, at the 2 um of the sink reference diode XMB9 beside it
instead of 0.8 um (0.64 um since the input pairs' fix below). The reference falls and opamp1's output common mode,
sampled at the end of its running phases in the integrator deck, rises to
0.708 V at tt and 0.664 V at slow (vdd/2 is 0.60 and 0.54 V). Each output
meets its rail sooner on both sides of the differential swing, and the first
integrator's swing reads 0.854 V at tt, 0.694 V at slow, 0.806 V at cold and
1.011 V at fast, against 0.956, 0.801, 0.888 and 1.097 V without the slip.
The sndr bench then reads 82.77, 78.12, 83.45 and 84.69 dB, so the row
misses at slow by 1.9 dB. At fast the peak moved from -2 to -1 dBFS and
reads above the 83.92 dB of the unpatched design; that was not looked into.
In the clean-clone CI run of revision 10adfc0 the fault's four sndr runs
read 78.12 dB at slow again, the row failed, and the fault check took 536 s.

Supply tone in the running loop
-------------------------------

The psrr bench and the characterisation's supply split read the supply's
path into the first integrator on short runs at fixed bits. ``make tone``
runs the whole modulator in transistors at tt, opamp1 extracted, at zero
input for 32 settling clocks and 820 counted clocks, one period of a 10 kHz,
0.1 V tone on VDD (1.0985 to 1.2998 V over the counted clocks). Its post
characterises the same netlists, checks each clock's increments against the
model's equation as the modulator bench's post does, and fits a 10 kHz line
to the first integrator's per-clock residual, beside one constant for each
class of clock (the loop's own pattern at zero input) and the
supply-dependent gain terms. A null run with the tone at 0 V reads the
floor of the same fit.

The runs were ``signoff sim signoff/model/kapmod.toml tone --corner tt``,
once as it stands and once with ``--at tone_v=0``, at revision 9c68809 side
by side on a machine running up to ten ngspice processes: 59 minutes of
ngspice and 3 minutes of post each. ``make tone`` now runs the two side by
side.

.. list-table::
   :header-rows: 1

   * - Figure
     - tone run
     - null run
   * - first integrator's residual at 10 kHz (uV a clock)
     - 1.22 +- 0.26
     - 0.34 +- 0.10
   * - first integrator's residual, rms before and after the fit (uV)
     - 52.4, 5.3
     - 42.9, 1.9
   * - rejection through the loop, integrating terms (dB)
     - 78.1 (its fit error reads 85.2)
     - 
   * - rejection through the loop, all terms (dB)
     - 77.6 (its fit error reads 68.0)
     - 
   * - y1 at 10 kHz, and the lines at 20 to 60 kHz (uV)
     - 349, 603
     - 83, 592
   * - bitstream at 10 kHz, and the lines at 20 to 60 kHz (dBFS)
     - -84.7, -81.3
     - -84.4, -78.8

The tone at opamp1's output is read in the per-clock residual of the first
integrator: 1.22 uV a clock for 100 mV on VDD, 3.6 times the null run's line
and 4.6 times its own fit error. As a rejection it reads 78.1 dB through the
integrating terms, beside 77.9 dB from the psrr bench at tt in the
clean-clone run of revision 10adfc0. The direct term is not resolved over one
tone period (its error is 3.4e-4 a volt), so the figure with all terms
stands only above 68 dB. In y1 itself and in the bitstream the 10 kHz line
stays under the loop's shaped quantisation noise at 20 to 60 kHz over one
tone period, and is not read.

The characterisation's supply split of the same netlists (k_int 5.88e-5 and
k_dir -1.76e-4 a volt, 62.1 dB over its 8 clocks) predicts 5.88 uV a clock
at the tone, 4.8 times what the running loop shows. The model's ripple spur
therefore rests on supply terms about 14 dB above the loop's; the ripple
spur row is a stretch row and reads met.

Noise of opamp1 in the integrating phase
----------------------------------------

The noise estimate sets the peak SNDR, and 97 % of its phase 2 part comes
from opamp1. Run by hand with each device's contribution on the schematic
at tt, the phase 2 variance splits into 32.6 % from the input pair, 26.5 %
from the diode and cross loads, 19.8 % from the folding sinks, 11.9 % from
the cascodes, 4 % from the output stage and 2 % from the compensation
switches. Channel thermal noise is 76 % of it and induced gate noise 20 %.
The sinks' transconductance (0.90 mS) exceeds the input pair's (0.86 mS), so
the first stage's excess-noise factor is about 3. The density is flat at 11
to 15 nV/sqrt(Hz) up to a peak near 100 MHz, well above the loop's 46 MHz
crossing, because the noise that enters at the loads' node and through the
cascodes is band-limited by the local loop through the output stage and Cc,
not by gm1/Cc. A fit of the variance to a/Cc + b puts b at about 55 % of
today's figure, which is why compensation capacitors of 0.5 pF cost only
2.5 dB.

Two attempts were run on the schematic at revision 474a1fb, with opamp1
changed in a copy, through the characterisation, settling and stability
benches at the four corners. Neither is in the cells yet, because the drawn
opamp1 has to follow.

The first attempt doubles the first stage (tail, input pair, sinks and
loads) and its compensation capacitors to 3 pF, so that gm1/Cc holds the
bandwidth, and widens the cascodes to three times the scaled width with
their bias diode XMB5 at 0.7 um to hold the folding nodes. Compensation
alone (3 pF) slew-limited the first integrator at slow to 0.63 V and settled
in 75.4 ns. With the cascodes at the scaled width the phase 2 noise read
222.7 uV a clock at tt.

.. list-table::
   :header-rows: 1

   * - Figure (schematic)
     - tt
     - slow
     - cold
     - fast
   * - phase 2 noise, today and first attempt (uV a clock)
     - 284.7, 202.6
     - 268.2, 193.9
     - 241.9, 174.1
     - 293.1, 206.5
   * - in band (uV rms)
     - 18.39, 13.49
     - 17.45, 13.06
     - 15.65, 11.62
     - 18.85, 13.66
   * - settling (ns)
     - 33.3, 27.2
     - 34.0, 38.3
     - 38.7, 37.7
     - 31.9, 22.5
   * - opamp1 phase margin, differential (deg)
     - 70.0, 74.8
     - 75.2, 77.7
     - 72.9, 76.3
     - 66.4, 73.6
   * - output cm error at the end of phase 2 (mV)
     - 6.6, 13.6
     - 14.5, 23.7
     - 11.5, 18.6
     - 2.7, 7.9

The in-band noise falls by 2.7 dB, below the 14 uV that 82 dB at -6 dBFS
needs, at every corner. The supply current at the operating point rises by
146.5 uA, about 0.18 mW, which would take the total at tt to about
0.77 mW against 0.8 mW; the modulator bench was not run. The swings move by
up to 10 mV, and the common-mode loop, loaded by the larger capacitors,
crosses unity at 7.4 MHz instead of 8.6 MHz, so the common-mode error at the
end of phase 2 grows by 5 to 9 mV. On this candidate the stability bench at
fast found an operating point with both op-amps' outputs at vdd and still
printed 81.5 deg; with a nodeset of the outputs at 0.66 V the margin reads
73.6 deg, and today's opamp1 reads its own figure either way. The bench
needs the nodeset and a check of its operating point against the
transient's common mode before this candidate goes in.

The second attempt lowers the noise of the current sources at today's
currents. The sinks sit 30 mV above saturation at tt, so lower-gm sinks need
headroom that the input pair gives up (25 mV from triode instead of 90 mV
in the best variant), and lower-gm loads raise the output devices'
saturation voltage (loads and XM12/XM13 at half width read 267.3 uV a clock
at tt but lose 18 to 32 mV of the first integrator's swing). Only the
cascodes help at today's currents: at twice their width, with XMB5 at
0.61 um, the phase 2 noise reads 266.3, 254.3, 228.7 and 270.8 uV a clock
at tt, slow, cold and fast (0.5 to 0.7 dB less), with settling, margins,
swings and folding-node headroom within 2 mV or 1 ns of today's.

The third attempt, also on the schematic at revision 99d4354 with opamp1
changed in a copy, lowers the noise of the loads instead of their current.
Each load (XM4 to XM7) gets an rppd source resistor of about 40 mV drop
(1 um by 11.8 um, and 12.9 um for the cross loads), which cuts the loads'
noise power to about a third, and the output devices XM12 and XM13 are
narrowed to 30 um so that they still carry about 95 uA from the lower gate
voltage. The cascodes go to three times today's width (48 um, 12 fingers)
with XMB5 at 0.7 um. The degenerated loads and the cascodes each give about
0.8 dB on the noise deck at tt, and the four resistors make about 5 % of the
new variance. Capacitors on the folding or load nodes raised the noise or
cost up to 27 deg of margin, a Miller capacitor from the load node to the
output gave 0.2 dB for 7 deg, and the output stage at 0.6 of its current
gave 0.55 dB with cold settling at 47.0 ns, so none of those was kept.

.. list-table::
   :header-rows: 1

   * - Figure (schematic), today and third attempt
     - tt
     - slow
     - cold
     - fast
   * - phase 2 noise (uV a clock)
     - 284.7, 246.0
     - 268.2, 233.9
     - 241.9, 211.9
     - 293.1, 251.4
   * - in band (uV rms)
     - 18.39, 16.06
     - 17.45, 15.40
     - 15.65, 13.86
     - 18.85, 16.33
   * - settling (ns)
     - 33.3, 26.1
     - 34.0, 35.0
     - 38.7, 34.7
     - 31.9, 24.0
   * - opamp1 phase margin, differential (deg)
     - 70.0, 73.7
     - 75.2, 77.1
     - 72.9, 75.0
     - 66.4, 71.9
   * - output cm error at the end of phase 2 (mV)
     - 6.6, 10.3
     - 14.5, 20.9
     - 11.5, 17.1
     - 2.7, 4.6
   * - supply current at the phase 2 operating point (uA)
     - 440.2, 444.6
     - 434.4, 435.3
     - 270.3, 266.4
     - 469.4, 478.2

The in-band noise falls by 1.05 to 1.25 dB for about 4 uA, and the first
integrator's swing moves by 4 to 6 mV at tt and slow (cold and fast were not
run). The common-mode error grows by 2 to 6 mV. Combined with the first
attempt's doubled first stage, the noise deck and stability bench at tt
alone read about 191 uV a clock (about 12.8 uV in band) with 75.6 deg, for
about 0.78 mW in all and a common-mode loop that crosses unity at 6.6 MHz.

None of the three attempts is in the cells, because each needs the drawn
opamp1 to follow, and the row that the noise sets (peak SNDR of at least
80 dB) is met with 2.46 dB of margin at slow. The three attempts also bound
what opamp1 can give within the power row. The first attempt lowered the
phase 2 variance by 1.91 to 2.02 for twice the first-stage current with Cc
scaled alike, so that variance goes about as one over the current, and the
second and third attempts only shift its constant (a variance factor of
about 0.75 at tt for the third). The plan's budget of 9.5 uV in band needs
the phase 2 term at about 0.22 of today's variance (8.3 uV of the 9.5 uV,
with the sampling's 4.64 uV), which is about 4.6 times the first stage's
147 uA, or about 3.5 times with the third attempt's loads. That adds 0.43 to
0.63 mW at 1.2 V to today's 0.597 mW, against the 0.8 mW of the power row. The 90 dB stretch row needs 5.6 uV in band. The
sampling in phase 1 (74.2 uV a clock, 4.64 uV in band) already takes 69 %
of that, which leaves 50.2 uV a clock for phase 2, 32 times below today's
variance, about 3.5 to 4.7 mA in the first stage and six to eight times the
whole power row. Both stay open (pending ``characterisation_noise`` and
``sndr_stretch``).

Input pairs out of saturation with fast transistors at 85 C
------------------------------------------------------------

The specification asks for the peak SNDR row at every corner, and the
modulator runs from 1.08 to 1.32 V over -20 to 85 C, but none of the four
sign-off corners is fast and hot. Run at ff, 85 C with bcs passives
(crossings fast_hot_high at 1.32 V and fast_hot_low at 1.08 V, ``signoff
sim signoff/crossings/kapmod.toml sndr --corner CROSSING`` on revision
9fca539), the sndr bench gave no figure: at fast_hot_high the second
integrator's first staircase step at 0.756 V already lost 1.55 mV a clock
("the staircase starts at 0.756 V, already losing 1.0 mV a clock"), and at
fast_hot_low the characterisation stopped at its start ("the integrators'
bias is 62.5 mV below its level when the clock starts").

Cause. Each op-amp's folding nodes sat one cascode vgs below the cascode
gate ncasc, made by a long NMOS diode in opamp1 (XMB5, 0.5 um by 3 um) and by
a replica on a triode foot in opamp2. ncasc rose with temperature and lifted
the folding nodes with it, while the input pair's sources sat one PMOS vgs
above its gates at VSS, least with fast PMOS. A scratch copy of the
modulator bench (schematic cells, inputs at +0.3 of full scale, eight
counted clocks, each op-amp read at the end of its own integrating phase,
``signoff sim --schematic`` with the crossing corners) read, for
opamp1 and opamp2:

.. list-table::
   :header-rows: 1

   * - Corner
     - folding node (V)
     - input pair vds - vdsat (mV)
     - input pair gm/gds
     - folding sink vds - vdsat (mV)
   * - tt
     - 0.195, 0.218
     - 88, 68
     - 48.5, 43.3
     - 29, 56
   * - cold
     - 0.115, 0.143
     - 238, 216
     - 96.5, 96.2
     - -15, 17
   * - fast_hot_low
     - 0.285, 0.307
     - -82, -102
     - 2.1, 1.3
     - 75, 98
   * - fast_hot_high
     - 0.312, 0.334
     - -100, -119
     - 1.3, 0.8
     - 96, 121

The folding nodes moved by about 0.2 V over the range, and the 0.2 V between
the pair's sources and the sinks' saturation could not hold both ends: the
pairs were in triode when fast and hot, and opamp1's sinks at cold.

Fix. The input pairs' bulk goes from the tail to vdd in both op-amps. The
body effect lifts the tail by about 0.1 V (0.46 to 0.55 V over the corners)
at the same gm, which widens the room between the pair and the sinks. The
cascode gate comes from a replica of the cascode at its current density
(XMB5, 1.6 um by 0.3 um in opamp1, 0.4 um by 0.3 um in opamp2) stacked on a
long diode near its temperature-flat current (XMB10, 15 um by 8 um in three
fingers in opamp1, 8 um by 8 um in opamp2), so each folding node sits at
about that diode's vgs. The same scratch copy, on the cells as committed,
reads the folding nodes at 0.256 to 0.298 V in opamp1 and 0.249 to 0.317 V
in opamp2 over the four sign-off and four crossing corners, every input pair
41 mV or more above vdsat (gm/gds 30 to 68), every sink 38 mV or more and
every cascode 91 mV or more; the least margins of both pairs and sinks are at
fast_hot_low.

.. list-table::
   :header-rows: 1

   * - Corner
     - folding node (V)
     - input pair vds - vdsat (mV)
     - input pair gm/gds
     - folding sink vds - vdsat (mV)
   * - tt
     - 0.276, 0.285
     - 113, 110
     - 52.0, 52.1
     - 111, 125
   * - cold
     - 0.285, 0.306
     - 153, 132
     - 67.7, 66.0
     - 155, 184
   * - fast_hot_low
     - 0.256, 0.249
     - 41, 57
     - 30.1, 34.8
     - 46, 38
   * - fast_hot_high
     - 0.276, 0.268
     - 54, 73
     - 32.3, 37.4
     - 60, 52

The diodes' sizes were set in the same copy. In opamp2, 5 um put its folding
nodes at 0.30 to 0.34 V, 10 um at 0.227 to 0.29 V and 6 um at 0.279 to
0.324 V with only 17 mV across the pair at fast_hot_low; 8 um balances the
pair and the sinks there. In opamp1, 12 um in one finger read 41 and 45 mV
for the pair and the sinks at fast_hot_low, but drawn in two fingers of 6 um
it lifted the folding nodes by about 14 mV and left the pair 28 mV; 18 um in
three fingers left the sinks 31 mV, and 15 um in three fingers reads 41 and
46 mV.

The sndr bench needed two changes of its own before it could give a figure
at fast_hot_low. The bias there is still 62.5 mV short of its level
0.22 us after the supply ramp, so the integrator deck's clock now starts
four periods later (0.71 us after the ramp), where it is within 7 mV. And
at fast_hot_low the quiet run at the deck's reltol of 1e-3 gave d1 of clocks
10, 17 and 66 the wrong sign: the half-delay latch's node m fell from VDD to
0 V within 0.3 ns at the end of phase 2 with nothing driving it, while the
same run at reltol 5e-4 held every bit, and at 1e-4 (clocks 0 to 12) m stayed
within 0.07 V of its level at every edge (a copy of the deck saving fblogic's nodes, run by
hand with ngspice on that corner's netlist). The driver now compares every
bit of each run with the schedule's decisions and runs the deck again from
reltol 5e-4, and then 1e-4, where one differs.

With both op-amps changed (opamp1's XMB10 then at 12 um in two fingers),
the sndr bench read 83.87 dB at tt (noise
estimate 17.48 uV in band against 17.84 uV before), 82.31 dB at
fast_hot_high and 79.62 dB at fast_hot_low, against the 80 dB row. At
fast_hot_low the first integrator's loss was 0.16 mV a clock at 0.5 V,
against 0.015 mV at tt, and the model run on that corner's parameters read
81.09 dB with the first integrator's loss set to zero, 79.56 dB with the
second's, and 80.17 dB with the noise 10 % lower. The loss came from the
output that goes up: at +0.81 V the upper output sat 0.13 V below VDD and the
lower 0.15 V above VSS, with the output common mode at 0.565 V against
VDD/2 of 0.54 V (29 mV above VDD/2 at tt in the settling bench). The common-mode
reference diode XMB7 goes from 0.8 um to 0.64 um, which puts the output
common mode at 602 mV at tt and 525 mV at slow in the settling bench. A
scratch copy with it read 80.71 dB at fast_hot_low, 82.57 dB at
fast_hot_high and 82.44 dB at slow, still with XMB10 at 12 um in two fingers.

The clean-clone CI run of revision 47448eb, with every change above, was
stopped after 80 minutes, before its trim, sndr, calibration and flow
benches had run, because the characterisation inside both modulator posts
at tt had failed in the noise deck (next paragraph). What it ran read, at
tt, slow, cold and fast: first integrator settling 32.8, 33.0, 34.1 and
28.3 ns; opamp1's phase margin 71.9, 75.9, 81.8 and 68.9 deg and opamp2's
72.4, 77.5, 78.9 and 68.8 deg; the supply tone 74.4, 65.7, 76.9 and
71.1 dB below VDD, and 51.0 to 65.9 dB in the eight of the 20 mismatch
samples at tt that ran; fractions of ones of 0.648 to 0.652 at +0.3 and
0.348 to 0.352 at -0.3 of full scale (cold at +0.3 did not end); power
0.623 mW at tt, 0.538 mW at slow and 0.739 mW at fast, against 0.597, 0.524
and 0.701 mW before, because the folding sinks now sit at a larger vds and
carry more current, which the output stage mirrors.

Noise deck at tt. In that CI run the noise deck's pseudo-transient
operating point, at a 1 us step, stopped at tt with "Transient op failed,
timestep too small" on node vdd, on the run's own netlists, and so did the
same deck run by hand with ngspice on those netlists; a copy with the
include path pointed at another checkout stopped in one phase instead of two, so the
stop is numerical and marginal. At a 100 ns step it ran at tt, slow, cold
and fast on the same netlists without an error, and at slow its phase 1 and
phase 2 noise agreed with the 1 us step's to 1.2e-8, so the deck now uses
100 ns (revision efa3a2e).

Common-mode refresh switch of opamp1 at ss, 1.08 V, -20 C
----------------------------------------------------------

The clean-clone CI run of revision d52dcd2 ended with 10 of the 20 trim runs
at cold without a figure: "opamp1's output common mode still moves 2.25 mV a
clock over clocks 16 to 20, before the drifts are read", up to 9.43 mV a clock
(sample 12), against the bench's 2 mV. The same runs at the other three
corners, and the trim bench at cold on revision 876fff3, ended.

Cause. When opamp1 is off, its sense node cmsense is refreshed to cmref
through the NMOS XM26 (0.5 um by 0.13 um), whose gate is at VDD. Revision
47448eb narrowed the reference diode XMB7 from 0.8 to 0.64 um to centre the
output common mode, which raised cmref; it sat 0.45 V above VSS at cold (clock
70 of the modulator bench at cold on revision d52dcd2, nominal sample). With
its source there and its bulk at VSS, XM26 had 0.63 V of gate drive at ss and
-20 C, against a nominal threshold of 0.50 V raised by the ss corner, the cold
and 0.45 V of source-to-bulk voltage, so a sample with a higher threshold
refreshed cmsense by only a part of its error each clock. In the trim run of
sample 12 opamp1's output common mode at the end of phase 2 climbed from 278
mV to 545 mV over 35 clocks, about 10 mV a clock, where it settles within
three clocks at tt.

Fix. A PMOS XM27 in parallel, gate on ``on``, bulk at VDD, makes the refresh
switch a transmission gate. Its source at cmref gives it 0.45 V of gate drive
at cold, and it conducts most where the NMOS conducts least. The width came
from the trim deck on the CI run's own files of cold sample 12 (its header and
extracted netlist, with the PMOS added by hand to the extracted opamp1): the
common-mode step over clocks 16 to 20 read 0.371 mV a clock with 2 um and
0.056 mV a clock with 4 um. A device added to the netlist changes the mismatch
draws of those after it under the same seed, so those two runs are not the
draw that failed, only the same seed.

XM27 is 4 um by 0.13 um, drawn as two 2 um halves in the PMOS row beside XMB6,
one in each half of the layout. ``signoff run signoff/opamp1.toml`` passes
with it (DRC, LVS, extraction and the loop). On revision 4bc931d, ``signoff
sim signoff/kapmod.toml trim --corner cold`` ended all 20 runs: common-mode
step at most 0.13 mV a clock, offset before calibration 0.07 to 8.37 mV, after
it 0.012 to 0.206 mV against 0.5, no search saturated.

opamp2 has the same switch (XM26, 0.3 um) from a cmref 0.40 V above VSS at
cold (clock 70 of the same modulator run), and its output common mode held 544
to 553 mV from the first clock in that run, so it was left as it is.

Modulator bench stopped at cold, +0.3 of full scale
----------------------------------------------------

In the clean-clone CI runs of revisions 47448eb and d52dcd2 the modulator
bench at cold, +0.3 of full scale, stopped at 10.3517 us, in clock 72, with
"Timestep too small; trouble with node vdd", and gave neither the fraction of
ones nor the model's agreement. The other seven runs ended. A copy of the run
with every node saved stopped at the same instant. It is 1.7 ns after the
clock's falling edge, while the comparator resolved a second-integrator output
of -0.1 mV: its latch nodes were still 0.34 and 0.73 V apart, q and qb were
both part way up, and the internal nodes of the clock generator's slow
inverters (xclk.i1) and of the feedback logic's NOR stack (xfb.ds) stood 0.11
to 0.15 V above VDD. A slow decision there is the circuit's own behaviour, and
the stop is ngspice's, at the deck's reltol of 1e-4.

Fix. The deck now checks where its transient ended, and a run that stopped is
run once more from the start at reltol 5e-5 (figures unprinted, and the run
failing, if that stops as well). The CI run's own files of the stopped run,
run by hand with ngspice at reltol 5e-5 from the start, ended with a fraction
of ones of 0.648 and 0.410 mW. The repeat costs nothing in a run that ends.
The trim bench and the characterisation repeat a stopped run likewise. With
the cells of revision 4bc931d, whose opamp1 has the PMOS refresh half of the
note before, ``signoff sim signoff/kapmod.toml modulator --corner cold --at
xin=0.3`` (the deck before the repeat was added) ended without a stop, at
0.648 and 0.410 mW.

Supply rejection across mismatch below 50 dB
---------------------------------------------

The clean-clone CI run of revision 4bc931d read the supply tone 48.99 dB
below VDD at opamp1's output in mismatch sample 16 at tt, against the row's
50 dB; the 20 samples read 48.99 to 81.41 dB and the nominal runs 70.5, 72.4,
65.1 and 72.6 dB at tt, slow, cold and fast, with the bench's null pair at
75.4 dB. In the run of revision 876fff3 the samples read 54.8 to 75.5 dB and
tt 77.9 dB. The draws of the two runs differ (the note on the refresh
switch), so no sample can be set beside its earlier self.

Cause not found yet. Revision 47448eb put the input pairs' bulk at vdd, which
couples the supply into both pair halves, but the CI run's own files of
sample 16 with every input-pair finger's bulk moved to the tail by hand (the
same draws, since the device count is unchanged) read 48.77 dB, so that path
is not the one. Three more hand runs of the same files each fed a group of
cells from a second supply with the same ramp and no step (its own 0.5 ohm),
which keeps the draws:

.. list-table::
   :header-rows: 1

   * - cells on the quiet supply
     - rejection (dB)
     - opamp1's differential output a volt of supply step (mV/V)
   * - none (the CI run)
     - 48.99
     - 4.34
   * - opamp1
     - 54.33
     - 1.75
   * - clockgen, sc1 and trimdac
     - 49.92
     - 2.43
   * - bias
     - 49.59
     - 4.20

So in this sample the step reaches the output through opamp1's own supply
(the larger part) and through the clocked cells of the first integrator,
whose gate drive follows VDD, and hardly through the bias. These are
diagnostics, not fix attempts; the row stands in ``signoff/pending`` with no
fix attempted.

Rows left open
--------------

Each row of ``signoff/pending`` is printed by every CI run. This section gives
for each one the attempts that were run, where they are recorded, and what
limits the row.

Cost of the characterisation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A characterisation run costs 2.7 to 3.2 core-minutes in the clean-clone run
of revision 876fff3, with eight runs side by side and nothing else on the
machine, and 3.1 to 3.7 in that of revision 08bef16, which shared the
machine with up to four other runs (pending ``model``), against about 3. The held first phase of the integrator deck added about
10 % to it. Three attempts at its cost are recorded in "Cost of the
noise and comparator decks" and "Cost of the characterisation, start-up
common mode and the supply pair":

#. The noise deck's dc paths were made noiseless and small, and its
   pseudo-transient runs with a 1 us step. It went from 275 s to 6.5 s at tt
   with the same noise to 1e-8, and is kept.
#. The comparator deck starts from the operating point at full VDD with three
   short ramps at ``trtol`` 15, 28 to 40 s against 68 s, and is kept. Coarse
   ramps at reltol 1e-3 bracketed the trip wrongly at fast and were dropped.
#. The integrator deck runs at reltol 1e-3 and ``trtol`` 25 with a 1.9 ns
   maximum step and repeats a run that stops short, 139 to 256 s against
   407 s, and is kept. Started from the operating point, it moved offset1,
   offset2, trim_lsb and k_dir at slow and cold, and the supply pair from a
   snapshot lost the header's temperature in ngspice, so both were dropped.
   abstol, vntol, chgtol and the trapezoidal method gave nothing or stopped.

The integrator deck is more than four fifths of a run. Of its time, 91 %
goes into the device equations of about 420 transistors, 154 of them the
extracted fingers of opamp1, at about 140 time points a clock, over a quiet
run of 82 clock periods and a supply step run of 24. Its tolerances are
already the loosest that end at every corner. What would still cut it is a
drawn opamp1 with fewer fingers (106 fingers took 11 % less a time point)
and fewer clocks in the schedule. The compact layout alone would bring the
top of the range to about 2.9 core-minutes.

Cost of the whole run
~~~~~~~~~~~~~~~~~~~~~

The whole ``signoff run`` of both configurations cost about 468 core-minutes
in the clean-clone run of revision 876fff3, whose ``.ci/run`` took 67.7
minutes on eight cores with nothing else on the machine (512 core-minutes
and 73.6 minutes for revision 08bef16, which shared the machine). That is
inside the 480 core-minutes that leave room on eight cores, but above the
aim of 240 and the 45 and 60 minutes on eight cores (pending ``run_cost``).
The modulator bench takes 206 of them, the trim bench 101 and psrr 102.

Three attempts at the modulator bench, the largest part, are recorded in
"Simulation time of the whole modulator":

#. Looser Newton tolerances (reltol 1e-3 or 5e-4, a 5 ns maximum step) gave
   the right fractions where they ended, but stopped with a time step too
   small on node vdd in three or four of the eight runs, and at first gave
   wrong fractions at three corners. They were dropped.
#. ``trtol`` 25 instead of 7 cut a 96-clock run from 17 to 12 minutes alone
   and is kept. It gained little with eight runs side by side, and ``trtol``
   50 to 400 stopped in the same way.
#. A drawn opamp1 with 106 fingers instead of 154 passed DRC, LVS and the loop
   row and took 11 % less a time point. It is not taken in, because its
   psrr, settling and modulator figures have not been run over corners and
   mismatch.

The psrr bench was cut before (larger excitation, shorter run, its null pair
at tt alone; "Numerical floor of the supply-rejection figure"), and the trim
bench's 80 runs take 1.1 to 1.5 minutes each unless a part is repeated.

The modulator bench needs its eight runs of 288 clocks, because each
fraction is counted over 256 clocks after the loop has settled. A 40-clock
run at tt took about 380 time points a clock, 27 % of them rejected by the
truncation error, and 91 % of the analysis time is the loading of the device
equations. At 13.6 ms a point with the extracted opamp1 that is about
25 minutes a run alone, so the bench costs 200 core-minutes or more before any
other bench runs. Only fewer transistors or fewer time points a clock move
that, and the compact opamp1 gives about 11 %, which would bring the whole
run to about 445 core-minutes and ``.ci/run`` to about 65 minutes. The row stays open with these figures.

Header of the modulator's post
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff 1.6c gives the post of a deck bench the variable SIGNOFF_HEADER but
writes that header only for command benches (a deck bench run by hand on
revision 14c5e70 found the named header.spice missing), so the modulator's
post writes its own header from the lines before the cells in the run's
deck (pending ``modulator_post_header``, a row about the tool).

Noise and the stretch row
~~~~~~~~~~~~~~~~~~~~~~~~~

The noise estimate is 15.05 to 18.15 uV in band over the corners, against
the plan's 9.5 uV (pending ``characterisation_noise``), and the 90 dB
stretch row reads 82.58 to 85.42 dB (pending ``sndr_stretch``). Three
attempts on opamp1, its largest source, are recorded in "Noise of opamp1 in
the integrating phase", with the analysis that the plan's budget needs 0.43
to 0.63 mW more than today's 0.597 mW against the power row's 0.8 mW, and
the stretch row six to eight times the whole power row. The peak SNDR row
is met at every corner with 2.58 dB of margin at slow.

