Crossings
=========

Each block's shortest testbench is run once, outside CI, at the crossings
that the specification's ranges allow beyond the four sign-off corners. The
crossing corners are in their own configuration, ``signoff/crossings/kapmod.toml``,
which includes the sign-off configuration and is never read by
``signoff run``. ``make crossings`` runs every crossing below, one
``signoff sim`` per crossing on two cores, into ``build/crossings/CROSSING``.
It took 17 minutes on two cores for this revision.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - res, cap
     - VDD (V)
     - Temperature (C)
     - Why this supply and temperature
   * - cold
     - ss
     - wcs
     - 1.08
     - -20
     - slow and cold, the sign-off corner of that name
   * - fast_hot_low
     - ff
     - bcs
     - 1.08
     - 85
     - fast and hot at the low supply, with the fast corner's passives
   * - slow_bcs
     - ss
     - bcs
     - 1.08
     - -20
     - slow transistors against small passives, at the supply and temperature of the slowest settling and the weakest switches (cold)
   * - fast_wcs
     - ff
     - wcs
     - 1.32
     - -20
     - fast transistors against large passives, at the supply and temperature of the lowest phase margin (fast)

Testbenches
-----------

.. list-table::
   :header-rows: 1

   * - Block
     - Testbench
     - Figures
   * - bias
     - startup
     - ``settle_us`` (10 us and 1 ms ramps), ``dead_start_us``, ``iref_op_ua``
   * - opamp1, opamp2
     - stability
     - ``pm1_deg``, ``pm_cm1_deg``, ``pm2_deg``, ``pm_cm2_deg``
   * - first integrator
     - settling
     - ``settle_ns``, ``cm_return_ns``
   * - comparator
     - decision
     - ``min_decided_mv``, ``window_ns``
   * - signal-side switches of sc1
     - sampling
     - ``sample_error_pct``, ``track_ns`` against ``phase_ns``

The sampling testbench holds clockgen, sc1 and trimdac. The input is at
0.55 V, and the half of Cs1 that returns to refn in phase 2 steps from 0 V to
0.55 V through its input switch in phase 1. ``sample_error_pct`` is the
tracking error 1 ns before p1 starts to fall, where the bottom-plate switch's
charge injection begins. ``track_ns`` is the time from the rise of p1d to the
last entry into 0.1 % of 0.55 V. The limit is the plan's switch budget
(0.55 V settled to 0.1 % in the phase at cold), and the decision row's limit
is 1 mV. Neither row is a row of the specification.

Results
-------

Every figure except the decision rows is from the schematic, with
``signoff sim signoff/crossings/kapmod.toml startup stability settling decision sampling --corner CROSSING -j 2``
as run by ``make crossings`` before opamp1 was drawn. The decision rows are
from the decision testbench alone at every crossing on revision 99d4354,
with the extracted opamp1
(``signoff sim signoff/crossings/kapmod.toml decision --corner CROSSING``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - cold
     - fast_hot_low
     - slow_bcs
     - fast_wcs
   * - ``settle_us``, 10 us / 1 ms ramp (us)
     - at most 5
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - ``dead_start_us``, 10 us / 1 ms run (us)
     - at most 5
     - 0.90 / 0.88
     - 0.84 / 0.83
     - 0.79 / 0.78
     - 0.89 / 0.88
   * - bias output current (uA)
     -
     - 7.34
     - 15.1
     - 9.85
     - 7.16
   * - ``pm1_deg``
     - at least 55
     - 72.3
     - 70.6
     - 66.6
     - 72.0
   * - ``pm_cm1_deg``
     - at least 55
     - 104.7
     - 105.6
     - 105.5
     - 103.5
   * - ``pm2_deg``
     - at least 55
     - 75.3
     - 74.8
     - 71.1
     - 72.8
   * - ``pm_cm2_deg``
     - at least 55
     - 105.1
     - 107.9
     - 106.2
     - 104.3
   * - ``settle_ns``
     - at most 55
     - 41.3
     - 29.7
     - 31.6
     - 41.2
   * - ``cm_return_ns``
     -
     - 79.7
     - 56.4
     - 63.7
     - 61.3
   * - ``min_decided_mv`` (extracted opamp1, see below)
     - at most 1
     - 0.218
     - 0.126
     - 0.224
     - 0.214
   * - ``window_ns`` (extracted opamp1, see below)
     -
     - 1.60
     - 1.56
     - 1.60
     - 0.96
   * - ``sample_error_pct``
     - at most 0.1
     - 9e-6
     - 0.024
     - 9e-6
     - 9e-5
   * - ``track_ns`` / ``phase_ns``
     -
     - 13.1 / 57.4
     - 9.4 / 57.7
     - 10.7 / 57.4
     - 6.3 / 58.9

Every row with a limit is met at every crossing, with the exception below.
The ``make crossings`` run simulated opamp1 with its estimated wire loads.
The decision rerun at slow_bcs came after those loads were taken out of the
opamp1 schematic for its layout.

Misses and limits of the run
----------------------------

In the first ``make crossings``, with opamp1 as a schematic with its wire
loads, the decision testbench did not run at slow_bcs: ngspice stopped with
a time step too small at 0.75 us, on node vdd, during the 1 us supply ramp.
On revision 99d4354, with the extracted opamp1, it ran through at every
crossing, and those runs give the table's decision rows. Such stops are
numerical and move with any change. On the same revision a 1.5 us ramp
(``--at tramp=1.5u``) stopped at slow_bcs at 3.77 us, in the clocks. A copy
of the deck that repeated a stopped run with a 0.9 ns maximum step read
0.224 mV and 1.61 ns there, as the 1 us ramp does, but signoff counts a run
whose log holds a stop as a run without a value, so the deck keeps no such
repeat and a stop fails ``make crossings``.

The first integrator's output common mode is not back within 5 mV by the
end of phase 2 (61 ns) at cold (79.7 ns), slow_bcs (63.7 ns) and fast_wcs
(61.3 ns). This is the case already open for the sign-off corners, and it
has no limit of its own here.

The bias output current spans 7.16 uA (fast_wcs) to 15.1 uA
(fast_hot_low), about -30 % and +48 % of the 10.2 uA at tt, which is wider
than at the sign-off corners. Every block still met its rows at both ends.
Power was not run at the crossings.

At fast_wcs the decision window is 0.96 ns, against 1.34 ns at tt, and every
decision was still right.
