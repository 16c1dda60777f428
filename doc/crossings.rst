Crossings
=========

Each block's shortest testbench is run once, outside CI, at the crossings
that the specification's ranges allow beyond the four sign-off corners, and
the sndr bench at the two crossings of fast transistors at 85 C. The
crossing corners are in their own configuration, ``signoff/crossings/kapmod.toml``,
which includes the sign-off configuration and is never read by
``signoff run``. ``make crossings`` runs every crossing below, one
``signoff sim`` per crossing on two cores, into ``build/crossings/CROSSING``,
and then the sndr bench at fast_hot_low and fast_hot_high into
``build/crossings/CROSSING-sndr``.
For revision 47448eb it took 88 minutes beside a CI run on the same eight
cores, 66 of them in ngspice and the model.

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
   * - fast_hot_high
     - ff
     - bcs
     - 1.32
     - 85
     - fast and hot at the high supply, where the op-amps' input pairs had
       the least headroom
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
   * - whole modulator, model
     - sndr (fast_hot_low and fast_hot_high only)
     - ``peak_sndr_db``, ``peak_amplitude_dbfs``, ``ripple_spur_dbfs``

The sampling testbench holds clockgen, sc1 and trimdac. The input is at
0.55 V, and the half of Cs1 that returns to refn in phase 2 steps from 0 V to
0.55 V through its input switch in phase 1. ``sample_error_pct`` is the
tracking error 1 ns before p1 starts to fall, where the bottom-plate switch's
charge injection begins. ``track_ns`` is the time from the rise of p1d to the
last entry into 0.1 % of 0.55 V. The limit is the plan's switch budget
(0.55 V settled to 0.1 % in the phase at cold), and the decision row's limit
is 1 mV. Neither row is a row of the specification. The sndr bench is the
sign-off one: the characterisation decks at the crossing, then the model's
amplitude sweep, against the specification's 80 dB row.

Results
-------

The figures of the first table are from ``make crossings`` on revision
47448eb, with the extracted opamp1 and the other cells as schematics with
their wire loads.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - cold
     - fast_hot_low
     - fast_hot_high
     - slow_bcs
     - fast_wcs
   * - ``settle_us``, 10 us / 1 ms ramp (us)
     - at most 5
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - ``dead_start_us``, 10 us / 1 ms run (us)
     - at most 5
     - 0.90 / 0.88
     - 0.84 / 0.83
     - 0.81 / 0.80
     - 0.79 / 0.78
     - 0.89 / 0.88
   * - bias output current (uA)
     -
     - 7.34
     - 15.1
     - 15.2
     - 9.85
     - 7.16
   * - ``pm1_deg``
     - at least 55
     - 81.8
     - 63.5
     - 61.5
     - 78.3
     - 74.4
   * - ``pm_cm1_deg``
     - at least 55
     - 105.5
     - 104.6
     - 103.5
     - 106.2
     - 103.0
   * - ``pm2_deg``
     - at least 55
     - 78.9
     - 71.5
     - 69.7
     - 75.6
     - 73.2
   * - ``pm_cm2_deg``
     - at least 55
     - 106.5
     - 107.3
     - 106.0
     - 107.8
     - 104.6
   * - ``settle_ns``
     - at most 55
     - 34.1
     - 29.8
     - 32.2
     - 28.9
     - 34.7
   * - ``cm_return_ns``
     -
     - 65.0
     - 53.8
     - 48.3
     - 54.6
     - 45.2
   * - ``min_decided_mv``
     - at most 1
     - 0.221
     - 0.126
     - 0.121
     - 0.226
     - 0.212
   * - ``window_ns``
     -
     - 1.60
     - 1.56
     - 1.25
     - 1.60
     - 0.96
   * - ``sample_error_pct``
     - at most 0.1
     - 7.4e-06
     - 0.019
     - 0.0099
     - 7.4e-06
     - 7.4e-05
   * - ``track_ns`` / ``phase_ns``
     -
     - 12.9 / 57.4
     - 9.2 / 57.7
     - 6.4 / 58.4
     - 10.5 / 57.4
     - 6.2 / 58.9

The sndr bench at the two fast-hot crossings (``signoff sim
signoff/crossings/kapmod.toml sndr --corner CROSSING``), on revision 9fca539
before the op-amps' input pairs were mended, and on the working tree that
became revision 47448eb, whose cells, benches and driver differed from it
only in comments:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - fast_hot_low
     - fast_hot_high
   * - peak SNDR, revision 9fca539 (dB)
     - at least 80
     - no value: "the integrators' bias is 62.5 mV below its level when the
       clock starts"
     - no value: "the staircase starts at 0.756 V, already losing 1.0 mV a
       clock"
   * - peak SNDR, revision 47448eb (dB)
     - at least 80
     - 80.89 at -4 dBFS
     - 81.75 at -3 dBFS
   * - ripple spur (dBFS)
     - at most -80, stretch
     - -98.15
     - -98.35
   * - swing, first and second integrator (V)
     -
     - 0.773, 0.725
     - 0.977, 0.898

The peak SNDR is the model's with the thermal noise estimate, as at the
sign-off corners. At fast_hot_low the integrator deck's run at reltol 1e-3
gave DAC bits that the schedule does not, and the driver ran it again from
reltol 5e-4 ("Input pairs out of saturation with fast transistors at 85 C"
in the design notes). In the ``make crossings`` run of revision 47448eb
both sndr runs gave no value: each had not ended after the bench's
20 minutes, on a machine that the CI run of the same revision shared, and
fast_hot_low runs its integrator deck twice.

Every row with a limit is met at every crossing where it gave a value.

Misses and limits of the run
----------------------------

The first integrator's output common mode is not back within 5 mV by the
end of phase 2 (61 ns) at cold (65.0 ns). This is the case already
open for the sign-off corners, and it has no limit of its own here. At
fast_hot_low, fast_hot_high, slow_bcs and fast_wcs it returns in
45.2 to 54.6 ns.

The bias output current spans 7.16 uA (fast_wcs) to 15.2 uA
(fast_hot_high), about -30 % and +49 % of the 10.2 uA at tt, which
is wider than at the sign-off corners. Every block still met its rows at
both ends. Power was not run at the crossings.

At fast_wcs the decision window is 0.96 ns, the shortest, and
every decision was still right. Numerical stops with a time step too small,
which met the decision testbench at slow_bcs in an earlier run, move with
any change; signoff counts a run whose log holds a stop as a run without a
value, so such a stop fails ``make crossings``.
