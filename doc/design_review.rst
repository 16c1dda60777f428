Design review
=============

Before design work the plan was worked through against the specification by
reading and arithmetic, with no simulation, by readers who had the
specification and the plan only. A second reading of the plan added four
cases (R1 to R4). Each row gives the failing case, its severity, the fix
taken into the design, and the run that covers it.
A run marked pending is listed in ``signoff/pending`` with its reason.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The supply-rejection bench ran the first integrator open loop. At tt over
       20 seeds an offset above about 2 mV clips the output within one 10 kHz
       period, and the open loop multiplies a per-clock supply error by 130,
       which the running loop does not, so the figure reads 36 dB wrong.
     - blocks supply_rejection
     - The psrr bench runs bias, clockgen, trimdac, sc1 and opamp1, loaded by
       sc2 and opamp2. A trim search comes first, then two runs of 48 clocks
       with the same DAC bits, with and without the tone. The difference splits
       into a per-clock increment and a direct part, and the figure is what the
       running loop puts at the first op-amp's output. A range guard is printed.
     - psrr at four corners and 20 samples; ``tests/test_psrr.py`` checks the
       split on synthetic differences. The long closed-loop tone run, outside
       CI, is row L8.
   * - 2
     - The settling budget did not close at slow (57.5 ns against 55 ns), the
       falling side needed 28 to 32 ns to return from VDD, and the bench read
       the end-of-phase value, so a slow integrator passed against its own
       unfinished output.
     - blocks settling
     - Unity gain of 65 MHz or more with 60 degrees at 4.7 pF, turn-on and slew
       within 12 ns. The step cycle holds phase 2 for 1 us and the figure is the
       last exit from the 0.1 % band around the true final value.
     - settling at every corner, with slew and common-mode return printed, and
       at the crossings outside CI (``make crossings``, recorded in the
       crossings document).
   * - 3
     - The first op-amp's offset reaches the input multiplied by about 2, so a
       2.5 mV op-amp offset left one draw in 80 beyond the trim range.
     - blocks offset_calibrated
     - First op-amp offset sigma of 1.2 mV or less including charge injection.
       The offset is taken from the drift of the switched sc1, opamp1 and
       trimdac, and the model applies the factor.
     - trim bench at four corners and 20 mismatch samples, which prints the
       offset before and after calibration.
   * - 4
     - A plain six-step search leaves up to one LSB, 0.67 mV worst case with
       counting error.
     - blocks offset_calibrated
     - A seventh, rounding count keeps k or k + 1, whichever count is nearer
       N/2. Codes saturate at 0 and 63 with a flag.
     - calibration bench around the model in CI (``failures``, 85 cases with
       these offsets, LSB scales and codes, and beyond the range), with the
       planted fault ``calibration_rounding_swap``.
   * - 5
     - At cold, short-channel NMOS switches do not conduct near 0.5 V, so the
       reference loses 11 % and input peaks lose 80 mV. The comparator's NMOS
       pair has the same problem at 0.54 V.
     - blocks sndr at cold
     - Signal-side switches are NMOS of 0.5 um length (about 1 kohm at 0.55 V,
       1.08 V gate, -20 C, 10 um wide). The comparator pair uses long channels.
     - the modulator bench at cold, and the sampling bench at the crossings
       outside CI. The characterisation fits the integrators' gains through the
       real sampling switches, so the sndr bench carries any tracking error.
   * - 6
     - Nothing held the first op-amp's input common mode at VSS. With a floating
       phase-2 return, the summing node keeps its power-up charge, which leaves
       the PMOS tail 0.06 V at cold.
     - blocks function rows at cold
     - In phase 2 each sampling and feedback capacitor is split in halves
       returned to refp and refn, so the summing nodes return towards VSS by
       half every clock.
     - the modulator bench prints ``sum_cm_mv`` at the end of phase 2 at every
       corner.
   * - 7
     - At fast with the 1 ms ramp a PMOS-side bias voltage is at 73 % of its
       final value 5 us after the crossing, and at slow VDD ends exactly at
       1.08 V, so a crossing measure can void the run.
     - blocks startup as benched
     - Judge the reference currents and VDD - V for PMOS-side outputs, start
       timing where VDD first reaches min(1.08 V, vdd) - 1 mV, take the final
       value after 20 us of flat VDD, floor the figure at zero.
     - startup at four corners and both ramps.
   * - 8
     - The CI time left out psrr and underestimated the modulator (1.6 to 3.7 s
       a clock).
     - blocks the CI aim
     - The short psrr pair, a VDD ramp of 1 us in the modulator bench, and each
       bench's time limit set from the measured cost.
     - a whole ``signoff run`` with the time of each bench recorded in the
       README.
   * - 9
     - The noise budget left out the first op-amp's noise in phase 2.
     - costs margin
     - gm of 0.75 mS or more and the op-amp term in the model's noise.
     - ``.noise`` of opamp1 and the sampling in the characterisation decks
       (``make characterise``), an estimate of 15.0 to 18.2 uV in band over
       the corners; the sndr bench at every corner with that noise.
   * - 10
     - The first integrator reaches 1.37 of full scale at -6 dBFS, against
       +-0.68 V from a 0.2 V to VDD - 0.2 V range at 1.08 V.
     - costs margin
     - Output range 0.15 V to VDD - 0.15 V per side. The model clips at the
       range measured at the corner.
     - the sndr bench at every corner, with each integrator's swing and loss
       against level measured by the characterisation at that corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A bias that never leaves its zero-current state on a slow ramp compares
       its outputs with their own leakage-level values after 20 us, stays
       inside the band and passes with 0 us.
     - blocks startup
     - The start-up bench takes the reference current from an operating point
       seeded in the started state at the same corner and prints no
       ``settle_us`` unless the final current is within 5 % of it.
     - startup at four corners and both ramps.
   * - R2
     - A second integrator that loses its charge every clock, or Cfb2 driven
       from the held bit, keeps the fraction of ones within 0.01, so the
       function and agreement rows pass, and the model still reports over
       80 dB.
     - hides a broken loop
     - The modulator bench compares both integrators' increments at every clock
       with the model's equations on the recorded bits, and prints no
       ``model_error`` where they differ by more than the measured block
       errors allow.
     - ``kapmod/modulator.py``, tested on synthetic loops in which Cfb2 takes
       the held bit or the second integrator has no memory. Not in the
       modulator bench's post yet: the characterised fb1 and fb2 stand 1 % and
       1.5 % above the running loop's, so the check reads 1.4 and 1.9 times
       its allowance on a healthy run (design notes).
   * - R3
     - A signed offset or model error passes a lone upper limit at any negative
       value.
     - hides a miss
     - ``offset_after_mv`` and ``model_error`` are defined as magnitudes, and
       each measurement is tested with a known error of either sign.
     - ``model_error`` is printed as a magnitude by ``kapmod/modulator.py``,
       not yet in CI. The trim bench with ``offset_after_mv`` is not built.
   * - R4
     - The psrr figure left out the supply tone that the second integrator
       forces onto the first op-amp's output: an opamp2 term of 2 mV/V would
       read as a pass while the output sees -46 dB.
     - blocks supply_rejection_mismatch
     - From the same two runs the psrr bench extracts the second integrator's
       per-clock supply increment, after removing the interstage share of the
       first op-amp's output difference, and adds twice its magnitude to the
       sum in ``rejection_db``.
     - psrr, with ``tests/test_psrr.py`` on a synthetic pair.

Review of the first cut
-----------------------

The first transistor cut was read as netlists and waveforms and some of its
testbenches were rerun. Each row gives the failing case, the fix and the run
that covers it. Figures are from the schematic unless a row says extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 34 32

   * - #
     - Failing case
     - Fix
     - Covered by
   * - C1
     - The startup testbench could not see a broken start-up circuit. With the
       kick device removed, ``settle_us`` read 0 us at tt, slow and fast and
       3.2 us at cold, because the core leaves its zero-current state by
       leakage on a ramp.
     - A second bias copy on a flat full supply is released from the
       zero-current state and ``dead_start_us`` is printed beside
       ``settle_us``. With the kick it reads 0.77 to 0.95 us, and without it
       the core stays dead for 20 us at every corner.
     - row ``startup_dead`` at four corners and both ramps, and the planted
       fault ``bias_kick_gate`` (the kick's gate on vbn).
   * - C2
     - The supply-rejection figure was numerical noise: 57.2 dB as benched,
       50.9 dB with a 1.9 ns step and 64.2 dB with a 40 mV tone, k_dir
       changing sign.
     - The supply rises by 110 mV over eight clocks and holds, one way
       inside the supply range, since the 10 kHz tone is a level to each
       clock and its first clocks, a ramp, leave the fitted shapes too alike.
       The fit also carries the supply-dependent integrator gain, which had
       leaked into the supply terms. A null pair of quiet runs that differ in
       their maximum step reads 78.9 dB at tt. Figures near the limit move
       by under 0.5 dB between two maximum steps.
     - ``supply_rejection_floor`` at tt; the variants are in the design
       notes.
   * - C3
     - ``supply_rejection_mismatch`` was missed in 7 of 20 samples, worst
       47.4 dB, on a figure that was itself noisy.
     - The first drawn layout made it worse (40.1 dB at cold without
       mismatch). Redrawn mirror-symmetric, the extracted op-amp reads 54.6
       to 73.8 dB over the 20 samples with the supply step. The 60 dB aim is
       not reached in 7 of them.
     - psrr over 20 samples, extracted.
   * - C4
     - A whole run cost about 700 core-minutes, two thirds of it psrr.
     - The psrr run is two transients of 28 clocks at reltol 1e-4 instead of
       three of 69 clocks at 1e-5. The modulator bench keeps reltol 1e-4 but
       takes ``trtol`` 25 and 16 clocks fewer, and the settling bench a
       0.2 ns maximum step in place of 0.05 ns. Looser Newton tolerances
       stopped at clock edges at some corners (design notes).
     - the bench times in the README, from the clean-clone run.
   * - C5
     - opamp1's loop crossed unity at 46 MHz at tt against the planned
       65 MHz.
     - The circuit is not changed. Extracted on the mirrored layout,
       settling takes 33.8 to 37.1 ns over the corners, inside the 40 ns aim,
       and the loop testbench reads 68.5 deg at tt and 63.9 deg at fast.
     - settling and loop on the extracted op-amp at every corner.
   * - C6
     - The comparator's strobe comes about 1.5 ns before opamp2 turns off.
     - Shown sufficient, not changed. The decision testbench decides every
       difference down to 0.141 mV at slow and 0.196 mV at cold, with windows
       of 2.01 and 1.60 ns.
     - decision testbench in the crossing runs (``decision_window``, 1 mV).
   * - C7
     - opamp1's output common mode was not settled when phase 2 ended
       (return within 5 mV after 63.5 ns at tt, 85.6 ns at slow, 79.7 ns at
       cold, against a 61 ns phase).
     - Shown and bounded, not fixed. The settling testbench prints
       ``cm_end_mv`` at the end of a running phase 2, 1.4 to 11.5 mV. Through
       the mismatch of Cs2 it reaches the input at most 0.74 uV at the band
       edge, 26 dB below the noise. Through the first layout's unequal halves
       it reached the differential output, which the mirrored layout ended.
       Short, wide common-mode sinks with a strong reference plate driver
       settle it within 2.7 mV on the schematic at a cost of about 4 dB of
       dc gain, and are left for the next redraw (design notes).
     - settling at every corner, extracted.

Review after the model's first landing
--------------------------------------

The model, its characterisation, the calibration logic and the SNDR
measurement were read as code, and some of their benches were rerun in
copies, at tt unless a row names another corner.

.. list-table::
   :header-rows: 1
   :widths: 4 30 34 32

   * - #
     - Failing case
     - Fix
     - Covered by
   * - M1
     - The integrator and comparator characterisation decks start their
       clocks at 977.6 ns, before the 1 us supply ramp ends, so at slow and
       cold clock 0 runs at 1.056 V with the bias and opamp1's common-mode
       loop unsettled, and the fits stop at exactly those corners.
     - The integrator deck's clocks start at 1.22 us, with VDD in range at
       every corner, and the driver fails a run whose supply is below
       1.08 V or whose bias diode is still 50 mV or more below its level at
       the first edge (the bias starts within the ramp and overshoots: 3 to
       59 mV above its level at the first edge, 0.2 to 5.4 mV at the end of
       the fourth clock, the last one left out of the fits). The comparator
       deck starts from the operating point at full VDD with its clock one
       period later, its bias diode within 0.01 mV of its level at the first
       edge; from a 1 us ramp it had to wait 2.2 us. opamp1's common mode
       still settles through clock 12 at cold and slow (M14).
     - ``make characterise`` at tt, slow, cold and fast and
       ``signoff sim`` of it in mismatch samples 1 and 2 at tt; the
       modulator's post and the sndr bench in ``signoff run`` at every
       corner; ``tests/test_characterise.py``.
   * - M2
     - The deck's forced DAC bits end before the bottom-plate switch opens:
       fb1 0.5050 and fb2 0.5068 from the deck against 0.4996 and 0.4992
       fitted on the running loop.
     - The deck drives the DAC through ``fblogic``, with the decisions as
       return-to-zero levels gated by p1b. fb1 and fb2 read 0.49924 and
       0.49896 at tt, 0.07 % and 0.05 % below the running loop's 0.4996 and
       0.4992.
     - The per-clock check in the modulator bench's post, at every corner
       in ``signoff run``.
   * - M3
     - The per-clock check left out the second integrator's offset term
       (1.5 inter2 + fb2) offset2, so a correct model with offset2 of
       3.56 mV failed it by about 2.2 times.
     - The term is in ``kapmod/modulator.py``.
     - ``tests/test_modulator.py``: 3.56 mV of offset2 passes with the
       term, and reads 2.22 and 4.45 times the allowance without it and
       with the wrong sign.
   * - M4
     - The SNDR row rests on a swing that no run has measured: range1 and
       range2 are VDD - 0.3 V, and the model falls to 76.1 dB at -5 dBFS
       with ranges of 0.69 and 0.55 V.
     - The integrator deck runs staircases of about 0.1 V a clock towards
       both rails, and each integrator's swing is where its per-clock gain
       falls 1 % below the small-signal fit: range1 0.945, 0.780, 0.873 and
       1.087 V and range2 0.923, 0.789, 0.900 and 0.865 V at tt, slow, cold
       and fast. The model counts the clocks at which each integrator passes
       its range, and the sndr bench sweeps to 0 dBFS and takes its peak
       only over amplitudes with no clip.
     - ``tests/test_model.py``, ``tests/test_sndr_bench.py`` and
       ``tests/test_characterise.py``; the sndr bench in ``signoff run`` at
       every corner.
   * - M5
     - A 1001.3 Hz tone over 2^16 samples with 1e-4 rms noise read 72.9 dB
       against 95.1 dB, with no warning.
     - ``kapmod/sndr.py`` refuses a tone more than 1e-6 of a bin off its
       bin and names the nearest bin.
     - ``tests/test_sndr.py``: the 1001.3 Hz case is refused, a tone on a
       bin reads 95.05 dB within 0.5 dB.
   * - M6
     - The offset before calibration read half a step high, because the
       model counted the trim from 31.5 and the circuit from 32.
     - The model counts from 32, the characterisation carries no half step
       and the calibration bench prints both offsets as magnitudes.
     - ``make calibration`` (failures 0) and ``tests/test_model.py``, which
       reads the trim back at codes 0, 32, 33 and 63 within 42 uV.
   * - M7
     - The characterisation cost 12 core-minutes a corner against 3.
     - One 100 us pseudo-transient for the noise, three short ramps for the
       comparator and reltol 1e-3 in the integrator deck: 179 to 217 s a run
       (3.0 to 3.6 core-minutes) at the four corners and in sample 1 at tt,
       with five or six runs side by side, so the target is met at some
       corners and missed by up to 0.6 core-minutes at others. Sample 2 at
       tt took 651 s, because both runs of its supply pair stopped twice and
       ran at reltol 1e-4.
     - pending (``model``), with the run times of the closing runs.
   * - M8
     - The modulator's tolerance cannot be loosened: reltol 3e-4 stopped in
       three of eight runs with a time step too small on node vdd.
     - Fewer device instances in the extracted opamp1 (wider fingers), to
       be taken with the layout.
     - modulator cost in the README, from the clean-clone run.
   * - M9
     - The README said that no figure came from the model two sentences
       before quoting the model's rows.
     - The results paragraph names the model's runs.
     - README.
   * - M10
     - At cold the integrator deck's quiet run stopped at 2.51 us with a
       time step too small on node vdd. Repeated at reltol 1e-4 alone, it
       ran, but its supply pair then mixed two tolerances, and a null pair
       of that kind (quiet at 1e-3 against quiet at 1e-4, tt) reads k_dir
       1.2e-3, larger than the figure itself.
     - A 1.9 ns maximum step, 1 Tohm from every node to ground, and a run
       that stops short repeated at reltol 5e-4 and then 1e-4; the supply
       step run starts at the quiet run's tolerance and a repeat of it takes
       a quiet partner with it. The same null pair at one tolerance (1.9
       against 2 ns) reads k_int 1.3e-5 and k_dir 1.4e-4 at tt.
     - ``tests/test_characterise.py`` (a stop that was repeated passes, a
       repeat that stops again fails, a run short of its printed end fails);
       the null pair is in the design notes.
   * - M11
     - The half-delay latch of ``fblogic`` turned a held 0 into a 1 at the
       end of a phase 2 in the supply-step run at tt (charge sharing with a
       discharged inner node while both clocked inverters were off), and
       the supply split read k_dir -10.5 per volt with no fit failing.
     - The latch's clocked devices sit at the rails and its data devices at
       the output node; the driver compares the bits of both runs of the
       supply pair clock by clock.
     - The latch's output node in a copy of the run (design notes);
       ``tests/test_characterise.py``; the old run folder fails the bit
       comparison at clock 6.
   * - M12
     - The comparator deck stopped in the supply ramp (0.41 us in mismatch
       sample 1 at tt, 0.45 us at cold) with a time step too small on node
       vdd, where clockgen's cross-coupled pair settles.
     - The deck starts from the operating point at full VDD, so it has no
       supply ramp. A ramp that still stops short is repeated at trtol 7 and
       then at reltol 3e-5, and the repeats are printed in the
       characterisation log.
     - The characterisation at every corner and in mismatch samples 1 and 2
       at tt and cold (design notes).
   * - M13
     - signoff gives a deck bench's post the variable SIGNOFF_HEADER but
       writes that header only for command benches, so the modulator's post
       could not run the characterisation.
     - The post writes the header from the lines that signoff put at the
       top of the run's own deck, before its cells.
     - ``tests/test_modulator.py``; pending (``modulator_post_header``,
       a tool row).
   * - M14
     - At cold and slow opamp1's output common mode and summing node settle
       from the supply ramp through clock 12 (at cold the common mode rose
       from 299 to 532 mV), while the trim step and the probes fall at clocks
       7 to 11. Fits started eight clocks later moved trim_lsb by up to
       4.7 % and noise_gain1 by up to 2.7 % in mismatch samples at cold.
     - The integrator deck holds its first phase 1 for eight more periods
       before clock 0, which refreshes opamp1's common-mode sense without
       more clocks of drift. At the trim step the output common mode is then
       within 0.6 mV of its clock 13 value at every corner and sample run,
       against up to 109 mV before. The later schedule and a start from the
       operating point were tried first and dropped.
     - The characterisation at tt, slow and cold, nominal and mismatch
       samples 1 and 2, run by hand against the former deck; design notes,
       warm-up of the integrator deck.
   * - M15
     - In mismatch samples 1 and 2 at cold the swing measurement failed: the
       first step after a 0.5 V jump read 1.4 % low although the next ones
       read full gain, and the second integrator's downward staircase, its
       steps shrunk to 0.07 V by the first integrator's drift, ended at
       -0.873 V. At fast a clipped clock that rose by a hair had made the
       second integrator's positive swing read 0.851 V.
     - The first integrator is held three clocks longer; a swing is read
       where the gain falls below 99 % for good; a clock at the rail counts
       as a step beyond the swing when it sags by less than 2 mV, and the log
       names a swing read across a jump to the rail as a lower bound.
     - ``tests/test_characterise.py`` (a low step that recovers, a drop
       that does not hold); the characterisation in samples 1 and 2 at tt
       and cold.
   * - M16
     - The supply pair's two runs from zero differ in their time steps, so
       their difference carries numerical noise: a null pair read 73.8 dB
       at tt against a figure of 58.9 dB.
     - Tried: both runs loaded from one snapshot taken before the step (a
       1 uV null pair then read 157 dB at tt), withdrawn because a circuit
       loaded by ngspice-45's snload runs at another temperature, which the
       runs of a1e44b3 at slow and cold showed. Not fixed; the supply terms
       enter only the ripple spur, a stretch row.
     - Design notes; the ripple spur in ``signoff run``.

Review of the calibration against operation
-------------------------------------------

The cells, the model and the calibration bench were read as netlists and
code, and copies of the model and the calibration bench were run, before the
trim bench was built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 34 32

   * - #
     - Failing case
     - Fix
     - Covered by
   * - C1
     - With cal_short high each half of Cs1 returned to its own reference in
       both phases, so Cs1 moved no charge in calibration. In operation a
       side carries the difference of its two halves times
       (refp - refn)/2 every clock, about 80 uV sigma at the input for the
       0.032 % cap_cmim mismatch of a 1,000 um² half, which the search never
       saw. With the earlier sc1 the trim bench read operation minus
       calibration at 85 uV sigma and 222 uV at most over 20 samples at tt.
     - While cal_short is high the n halves sample inp through their own
       switches in place of inn, and the p halves sample inp as in
       operation, so every half swings between the input and its reference
       with zero differential input. The same bench then read 7 uV sigma and
       18 uV at most.
     - Trim bench, 20 samples at every corner, which prints the offset in
       calibration and in operation; the 80 draws are in the design notes.
   * - C2
     - The calibration bench computed the residual as offset1 noise_gain1 -
       (code - 32) trim_lsb from the same offset and step the search used.
       It read at most 0.2214 mV for every offset inside the range at step
       scales 0.85 to 1.15, so a wrong sign, a few percent of step error or
       a biased constant still passed.
     - ``offset_after_mv`` is read in transistors: after the calibration
       logic and the model pick a code, sc1, opamp1 and trimdac run in
       operation at that code in the same transient, and the row is the
       magnitude of the offset that run shows.
     - Trim bench in ``signoff run`` (row ``offset_calibrated``); a copy
       whose search took the offset with its sign swapped read 1.45 to
       8.61 mV in samples 1 to 4 at tt.
   * - C3
     - The calibration bench's residual left out the DC terms that offset2
       and the comparator's offset put at the input through leak1 and
       leak2. With the parameters of cold sample 2 the logic picks code 43,
       the formula reads 0.1054 mV and the model's own bitstream about
       0.14 mV.
     - After the search the bench runs the model in operation at the code
       for 1,024 clocks and counts the ones over 65,536 more. The residual
       is fb1 vref (2 ones/N - 1)/gain1, and the formula is printed beside
       it.
     - Calibration bench, with the new case ``cold_sample2_dc_terms``
       (code 43, 0.1374 mV from the bitstream, 0.1054 mV by the formula).

Review of the model's gain against level
----------------------------------------

The model, the characterisation and the staircases of the clean-clone run of
revision bbd2ba7 were read and refitted, and copies of the model were run,
before the loss was measured and put into the model.

.. list-table::
   :header-rows: 1
   :widths: 4 30 34 32

   * - #
     - Failing case
     - Fix
     - Covered by
   * - L1
     - The model integrated each integrator with one leak and one gain up to
       its swing, the level at which a 0.1 V step lost 1 %. A loss growing
       as y³ and reaching 1 mV a clock at range1 passes that rule and takes
       the model's peak at tt from 83.7 to 80.4 dB, so the row could read
       met on a model that the transistors do not follow.
     - Each integrator's loss against its level at the end of the phase, an
       odd power with one coefficient a side and a carry share that the next
       clock gives back, is fitted over the swing at the bench's own corner
       and integrated in the model by the same equation. The modulator's
       post checks the transistors' increments against it with the same
       allowance.
     - ``tests/test_model.py``: a known loss moves the peak as the in-band
       power of its input-referred error gives (89.2 dB to 82.5 dB
       predicted, 82.8 dB read), and the model's states follow the post's
       equation to 0.1 uV; the modulator bench at eight corner and input
       pairs.
   * - L2
     - The staircases stepped about 0.1 V a clock, so two to three steps
       fell between 0.5 V and the swing, too few to fix the loss's shape. A
       y³ fit to the slow staircases predicted 0.5 to 0.65 mV a clock at 0.6
       to 0.65 V, which the running loop at slow did not show.
     - Nine steps of 0.06 to 0.09 V from 0.5 V less one step at every
       corner, a clock that leaves the level and returns, and the swing read
       where a step loses 1 mV a clock. The deck's cost is unchanged.
     - ``tests/test_characterise.py`` recovers a known loss and carry from
       a synthetic staircase; the characterisation log of every sndr and
       modulator run prints the loss at 0.5 V, 0.7 V and the swing; design
       notes and the loss plot.
   * - L3
     - The noise estimate sets 80.0 to 81.6 dB at -6 dBFS, so every dB of
       the row's margin comes from amplitudes at which the first integrator
       runs above 0.68 V.
     - Read on the model with the measured loss: the peak lies at -3 or
       -2 dBFS at every corner, and the loss lowers it by 0.7 to 1.0 dB at
       tt, slow and fast. Three attempts at opamp1's noise were run on the
       schematic and none is in the cells yet, because the row is met with
       2.58 dB at slow and each needs a redraw of opamp1.
     - sndr bench at four corners; design notes, noise of opamp1 in the
       integrating phase; ``characterisation_noise`` in
       ``signoff/pending``.
   * - L4
     - The model scaled offset2 by 1.5 inter2 + fb2 (about 1.25), while the
       deck measures its own factor (1.26 to 1.28).
     - The measured factor is stored as ``offset2_gain`` and used by the
       model and the modulator's post.
     - ``tests/test_model.py`` (equation test with offset2_gain 1.3); the
       calibration case of cold sample 2 keeps the factor it was written
       with.
   * - L5
     - The fitted gains already hold the settling, and the model multiplied
       them by (1 - settle) again.
     - The model and the post's prediction use the fitted gains as they
       are; settle1 and settle2 enter the post's allowance only.
     - ``tests/test_model.py`` and the modulator bench, as L1.
   * - L6
     - With opamp2's output common mode about 0.2 V high (its reference
       capacitor XC5 drawn short), the second integrator's loss hovered
       about 1 mV over several steps at slow, and a swing rule that wanted
       the loss above 1 mV from some step to the last read the swing at the
       rail (1.013 V) and misfitted the loss.
     - The swing ends where the loss first passes 1 mV on two steps in a
       row, or on the last step. The same runs then read 0.58 and 0.57 V.
     - ``tests/test_characterise.py`` with the losses of that staircase; the
       four corners read unchanged swings.
   * - L7
     - The sndr bench runs at four corners only, and no planted fault
       showed that a slip in a circuit reaches its figure through the
       characterisation. Capacitor slips large enough to fail the row (a
       halved feedback capacitor of the first integrator, Cint2 at 0.5 pF)
       stop the characterisation, whose staircases are set for the nominal
       gains, and a crash is no catch.
     - The planted fault ``opamp1_cm_reference_width`` draws opamp1's
       common-mode reference diode at the width of the sink reference
       diode beside it; the output common mode rises by about 0.1 V, the
       first integrator's swing shrinks by 0.1 V and the peak at slow
       falls from 82.6 to 78.0 dB (clean-clone run of revision 876fff3;
       82.11 to 78.77 dB in that of revision 4bc931d).
     - ``[[fault]]`` in ``signoff/kapmod.toml``, on row ``sndr``; design
       notes, planted circuit fault of the model.
   * - L8
     - The supply's path into the first integrator was read on short runs at
       fixed bits only (the psrr bench and the characterisation's supply
       split), never in the running loop, and the two disagreed by about
       12 dB at tt.
     - The whole modulator in transistors at tt with a 10 kHz, 0.1 V tone on
       VDD over 820 clocks, and a null run without the tone. The loop reads
       78.1 dB through the integrating terms, beside the psrr bench; the
       supply split's terms stand about 14 dB above the loop's.
     - ``make tone``, outside CI; ``tests/test_tone.py``; design notes,
       supply tone in the running loop.
   * - L9
     - No sign-off corner is fast and hot; there both op-amps' input pairs
       left saturation and sndr gave no figure.
     - Pair bulk at vdd; cascode gate from a replica on a temperature-flat
       diode; XMB7 0.64 um.
     - sndr at both fast-hot crossings (``make crossings``).
