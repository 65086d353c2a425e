=====================================
rigpipe6 design review of the plan
=====================================

The plan was reviewed by reading it against the specification and the kit before any
design work. Each finding below has a failing case, the fix taken, and the test or run
that covers it. Runs named here are signoff benches in ``signoff/rigpipe6.toml`` unless
stated. Status is given where the cover is not yet built.

1. Findings
===========

The table lists every finding, first those of the plan's review and then the case added
by a second reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - At ss_cold and 1.62 V neither an nfet nor a transmission gate conducts well near
       0.9 V, and the NMOS input pair has no tail headroom at a 0.9 V summing node.
     - serious
     - Signal switches are bootstrapped nfets, fixed-level switches at ``vsum`` have
       boosted gates from ``clkgen``, the summing node sits at ``vsum`` (about 1.1 V).
       The MDAC DAC splits each unit into two halves switched to ``vrp`` by a pfet or to
       ``vrn`` by an nfet, so no DAC switch sits at tap 16.
     - Switch on-resistance sweep at ss_cold, 1.62 V (``doc/ron.rst``), which finds the
       S&H hold and reset switches short of their allowance; ``ramp`` at ss_cold.
   * - 2
     - Late clock events at mid-phase reach the next edge at ss.
     - serious
     - Late events are self-timed from the comparator clock.
     - ``clkgen`` bench: margin of every event to the next edge at every corner and at
       49 % and 51 % duty.
   * - 3
     - MDAC OTA targets had no margin at ss_hot.
     - moderate
     - Targets raised to 200 MHz, 60 dB, 70 V/us.
     - ``mdac_loop``; ``ramp`` at every corner.
   * - 4
     - The worst S&H step includes the charge left on the MDAC bank from two periods
       earlier, about 220 mV rather than 143 mV.
     - moderate
     - Settling derived for 220 mV.
     - ``settle`` runs the whole converter through the sine's steepest point, a 164 mV
       step at the input, with the MDAC bank still holding the sample of two periods
       earlier. It covers the charge that the bank leaves at that point of the sine,
       not the 220 mV worst case, which no bench applies.
   * - 5
     - A switched-capacitor CMFB restarts from stale charge after power-down.
     - serious
     - The sense capacitors are held across tap 16 and the CMFB bias level until
       ``run`` is high and the OTA's own bias detector, delayed by about 25 ns, has
       tripped (failure note 18). Case 21 below is still open.
     - ``wake`` starts from the power-down state of a transient at codes 1 and 55.
   * - 6
     - A CMFB referred to the bench ``vcm`` moves the outer thresholds against the ladder.
     - serious
     - Both CMFBs refer to ladder tap 16, ladder switches are split between both ends.
     - ``settle`` prints the OTA output common mode minus tap 16 (``cm_error_mv``).
   * - 7
     - ``valid`` and the code were undefined after a slow supply ramp or a runt clock.
     - moderate
     - ``rdy`` from the bias, reset from (``en`` and ``rdy``) through one flop on
       ``clk_dig``, internal clocks start through a registered enable.
     - The logic reset test (not built yet, listed in ``signoff/pending``). ``startup``
       covers the bias after a slow supply ramp only, not the logic or ``clkgen``.
   * - 8
     - A dead bias generator could pass the bias rows.
     - moderate
     - ``startup`` prints no figure when a final current is below half its design value.
     - Planted fault ``no_bias_startup``, which must fail ``bias_start`` and
       ``bias_ramp`` (one fault entry for each row).
   * - 9
     - Faults rerun their row at every corner, so a fault on a long bench costs CI time.
     - moderate
     - Faults aim at the short benches.
     - CI time of the whole run, recorded in the README.
   * - 10
     - Static gates hold off pfets across the supply in power-down. At ff, 105 C an
       L = 0.15 um pfet leaks about 150 nA per um.
     - serious
     - Every pfet that can hold the supply in power-down is L >= 0.25 um or behind a
       header that ``en`` opens.
     - ``pdown`` at ff_hot.
   * - 11
     - The untrimmed OTA offsets were missing from the error budget.
     - serious
     - Offset targets of 3 and 5 mV (3 sigma) for the OTAs and 12 mV for the
       comparator.
     - ``ota_offset`` and ``cmp_offset``, 30 fixed-seed samples each (see case 19).
   * - 12
     - CI time was underestimated by the plan's own rates.
     - serious
     - Short dedicated benches, faults on short benches, times recorded.
     - CI time and each bench's time at ss_hot, recorded in the README.
   * - 13
     - The ladder drew 62 to 67 uA through the 50 ohm reference sources, and the DAC
       took its levels ahead of the ladder switches.
     - moderate
     - Ladder of about 16 kOhm, the DAC takes ``vrp`` and ``vrn`` after the switches.
     - ``ramp`` at ff_hot.
   * - 14
     - With two synchroniser flops and a slow ``rdy`` the first valid code came too late.
     - moderate
     - Bias settles within 150 ns, one synchroniser flop.
     - ``startup`` and ``wake``.
   * - 15
     - The clock input path draws current in power-down.
     - moderate
     - A minimum-size input stage, ``clk`` gated right after the enable register.
     - ``pdown`` with ``clk`` running through its source.
   * - 16
     - About 45 flops and 100 gates of logic use the whole 1.5 uA logic share.
     - moderate
     - The logic keeps to the flops it needs (16 after mapping).
     - ``pdown`` with the mapped logic in transistors.
   * - 17
     - The OTA power and the MDAC capacitor mismatch lines were misstated.
     - minor
     - Lines corrected.
     - ``power``.
   * - 18
     - kT/C noise against quantization noise.
     - none
     - None needed. The noise figure is an estimate from ``.noise``.
     - Model bench (not built yet, listed).
   * - 19
     - Only ``gain`` ran mismatch samples, so a comparator offset of 60 mV (3 sigma)
       would pass every row with matched devices yet give 2 LSB errors on silicon.
     - serious
     - Fixed-seed mismatch benches for the comparator and both OTAs, with the
       project's own rows at 12, 3 and 5 mV (3 sigma). The model is to take the
       measured offsets when it is built.
     - ``cmp_offset`` and ``ota_offset`` rows in ``signoff/rigpipe6.toml``.

2. Review of the changes for the first working ramp
===================================================

The changes recorded as failure notes 17 to 21 (the OTA input reset, the CMFB release and
phases, the comparator neutralisers and clock driver, the logic bridges) were given with
the specification and the plan to one reviewer who had no part in them. The reviewer
read the netlists and ran copies of the ``gain`` deck (whole analog core, nominal, no
mismatch) at ss_cold, ss_hot and ff_hot, and a 300-sample mismatch run of the bias
detector. The table lists what the review found and what was done.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 20
     - At ss_cold the gap between one hold and the next is 0.30 to 0.36 ns on the
       ``hb`` to ``ha`` swap. The NOR output peaks at 0.65 to 0.78 V and the input reset
       never conducts, so 17.6 mV of kick stays on the OTA inputs. Channel A gain is
       1.049 against 1.000 for channel B. Even a full pulse gives the nfet at most
       0.76 V of gate drive at the summing node.
     - serious
     - Partly fixed. ``clkgen`` delays the start of each hold, so the gap is 1.96 ns at
       ss_cold and the reset conducts (failure note 28). The S&H memory at ss_cold only
       fell from 4.8 to about 4 %, so the main cause lies elsewhere, and the case stays
       open.
     - ``clkgen`` prints the gap; ``gain`` prints the memory under the ``sha_memory``
       row; ``ramp`` at ss_cold. Both rows are in ``signoff/pending``.
   * - 21
     - While the CMFB hold lasts, the OTA outputs are clamped onto ladder tap 16 and
       push their start-up current into it. At ff_hot tap 16 rises to 1.46 V before the
       release, and the sense capacitors keep that level. The S&H output common mode is
       383 to 399 mV above tap 16 at 150 to 250 ns and 13 mV above it at the eighth
       edge.
     - serious
     - Changed after this review, and reopened by case 23 below. The hold clamps tie both OTAs' outputs to the ``vcm``
       input, which comes through 50 Ohm and takes the start-up current, so tap 16
       stays at its level (failure note 22). This adds a load on ``vcm`` during the
       hold only.
     - ``wake`` and ``wake_code_error`` at every corner, ``cm_error`` from ``settle``.
   * - 22
     - The CMFB phases came from the boosted ``m1_sum_bst`` and ``m2_sum_bst``, which
       reach 3.13 V at ff_hot, and drove ordinary logic gates. Their nfets saw about
       3.1 V from gate to source for half of every period.
     - serious
     - ``clkgen`` now brings out ``cma`` and ``cmb``, the unboosted inputs of those two
       boosters, with the same edges one gate earlier.
     - Reading of the ``clkgen`` and OTA netlists.

3. Review of the first cut
==========================

The first cut of the whole converter was reviewed by running CI on a clean clone,
rerunning the ``gain`` and ``settle`` benches at tt with inner nodes saved, reading
every leaf netlist and rendering the schematics. The table gives each of its findings
(R1 to R10), the fix taken and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Every schematic was a generated device grid joined by net labels, and
       ``clkgen`` and ``mdac_bank`` were whole subsystems in one leaf.
     - serious
     - The schematic writer is gone. Every leaf is drawn again with wires, and
       ``clkgen``, ``mdac_bank``, ``ladder``, ``sha_core``, ``sha_ota`` and ``mdac_ota``
       are levels of small drawn leaves. Each new netlist was compared with the old one
       in netgen, schematic against schematic, and matched uniquely. The new device order
       moves the mismatch draws (failure note 29).
     - ``[library] cells`` lists every leaf, and ``make netlists`` builds each of them.
       The LVS of ``sha_core`` in ``signoff/sha_core.toml`` reads the drawn level.
   * - R2
     - The ramp missed by 9 LSB: each hold kept 0.127 of the other channel's previous
       sample, and the OTA output common modes sat 44 to 144 mV above tap 16.
     - serious
     - The OTA inputs are reset between holds and each CMFB is released only when its
       bias exists (failure notes 17 to 19), the hold clamps take the OTA start-up
       current from ``vcm`` (failure note 22), and each hold starts later so that the
       reset conducts at ss_cold (failure note 28). The memory is about 0.2 % at tt but
       still about 4 % at ss_cold.
     - ``sha_memory`` (own row, at most 0.5 %) from ``gain``, and ``cm_error`` from
       ``settle``. The ss_cold miss of both and of ``ramp`` stands in ``signoff/pending``.
   * - R3
     - ``cm_error_mv``, ``threshold13_error_mv`` and ``tap_kick_mv`` were printed but
       judged by nothing.
     - moderate
     - Own rows ``cm_error`` (2 mV), ``threshold_error`` (8 mV) and ``tap_kick`` (3 mV)
       at every corner.
     - The three rows. ``tap_kick`` misses at every corner, ``threshold_error`` at tt
       and ss_cold and ``cm_error`` at ss_hot, each listed in ``signoff/pending``.
   * - R4
     - Copied bench sources and stale comments.
     - minor
     - ``benches/sources.sp`` holds the supply, references, common mode, clock, enable
       and input resistors, and sets the half period, clock delay and first edge once.
     - Every converter deck includes it.
   * - R5
     - The wake figure hid a miss, and the ideal quantizer sampled at an assumed 0.3 ns.
     - moderate
     - ``wake`` prints ``max_error_lsb`` and ``valid_codes`` always and ``wake_ns`` only
       when every valid code is within 1 LSB. The ideal quantizer samples where the
       measured ``ps_bst`` falls through half its high level.
     - ``wake_code_error`` (own row) at both inputs and every corner.
   * - R6
     - Findings 4 and 7 named covers that did not cover them, and the bias fault's
       patch and its configuration named different rows.
     - moderate
     - Findings 4 and 7 say what their benches cover. ``no_bias_startup`` has one
       ``[[fault]]`` for ``bias_start`` and one for ``bias_ramp``.
     - Section 1 of this review, ``signoff/rigpipe6.toml``.
   * - R7
     - README figures were typed by hand, and the README and the clock notes
       disagreed on the late-event margin.
     - minor
     - Every README figure is copied from the report of the CI run that it names, and
       ``doc/timing.rst`` takes its margin from the same run.
     - The README's results table.
   * - R8
     - The ramp used 20 of its 25 minutes at ss_hot, and ramps timed out on a busier
       machine.
     - serious
     - The time points of the ramp were measured with and without the co-simulated
       logic, and the kit-cell logic was tried in its place (failure note 27, wrong
       codes). The ramp keeps the co-simulated logic, and its time-out is twice its
       slowest run.
     - The run times of the CI run, recorded in the README. A ramp under half of the
       old time-out is not reached.
   * - R9
     - The switch on-resistance sweep at ss_cold and 1.62 V was owed.
     - moderate
     - ``make ron`` runs the whole converter at ss_cold and sweeps a replica of each
       switch class at the gate drive that it sees.
     - ``doc/ron.rst``.
   * - R10
     - No bench ran a burst, a power-down and a second wake-up.
     - serious
     - ``benches/burst.sp`` and ``signoff/burst.toml`` (``make burst``, outside CI) run
       16 codes, 1.2 us of power-down and a second wake-up at tt and ff_hot. The first
       run found valid codes 4 LSB off after the second wake-up (failure note 30).
     - The burst rows, recorded in the README; the miss stands in ``signoff/pending``.

4. Review of the vcm clamp, the hold delay and the drawn core
==============================================================

The clamp of the OTA outputs to ``vcm``, the later start of each S&H hold and the drawn
S&H core were given to one reviewer who had no part in them. The reviewer read the
netlists and ran ``clkgen``, ``gain``, ``wake``, ``pdown`` and ``settle`` at ss_cold,
ss_hot and ff_hot, with copies of the ``gain`` and ``wake`` decks for inner nodes. tt,
the ramp, mismatch samples and the burst were not run in that review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 23
     - With the clamp on ``vcm`` the OTA inputs start from near 0 V, and the first
       valid codes at ff_hot are 8 and 11 LSB off. With the clamp on tap 16 the same
       deck gives 1 LSB.
     - serious
     - Partly fixed. Both OTAs now precharge their inputs to ``vsum`` while the CMFB is
       held (failure note 33), but the wake and the ramp still miss, mostly because the
       flash kick leaves no margin at the stage-1 decision near the ends of the range.
     - ``wake_code_error``, ``ramp_tt`` and ``ramp``, listed in ``signoff/pending``.
   * - 24
     - Each wake-up draws up to 796 uA and 19.8 pC from ``vcm`` at ff_hot; a 1 kOhm
       source lets ``vcm`` move for about 70 ns. The clamps stay on through power-down.
     - serious
     - Not fixed yet. Goes with case 23, which takes the current off the pin.
     - The README's port table states the load.
   * - 25
     - The MDAC summing switch turns on about 0.9 ns before the new S&H hold at ff_hot,
       and the reset overlaps the hold by 0.1 to 0.2 ns on the drawn core, so the S&H
       memory is -0.47 % at ff_hot against +0.02 % without the hold delay.
     - moderate
     - Not fixed yet. The reset needs its own phase that ends before the hold, and the
       MDAC must sample after the hold starts. Both orders belong in the ``clkgen``
       bench.
     - ``sha_memory`` at ff_hot (-0.43 % in the CI run, met by a small margin).
   * - 26
     - The reset pair has 44 kOhm at 0.90 V at ss_cold, so the wider gap barely helps.
     - serious
     - Not fixed yet. Boosted nfets at ``vsum`` with a phase of their own, as case 20.
     - ``doc/ron.rst``; ``sha_memory`` and ``ramp`` at ss_cold, listed.
   * - 27
     - The ``clkgen`` bench uses an ideal 1.1 V ``vsum`` and judges the gap at vdd/2,
       which says nothing about whether the reset conducts.
     - moderate
     - Not fixed yet. Drive the bench at the measured ``vsum`` extremes.
     - None yet.

5. Review of the corners and layout work
========================================

The release with the drawn S&H core was reviewed by running CI on a clean clone with an
empty HOME, running ``make`` in a fresh clone, reading the ramp tables of that run,
rendering five schematics and simulating one comparator alone at tt. The table gives
each of its findings (C1 to C9), the fix taken and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - ``ramp_tt``, met before, was missed with 2 LSB and stood in the pending list.
     - serious
     - Fixed with C2. Its pending line is gone.
     - ``ramp_tt`` and ``ramp``.
   * - C2
     - The comparator's crossed pairs share one tail, so the outer thresholds follow
       the input common mode at about 1.7 mV per mV, while fourteen comparators kick
       the S&H output's common mode by 160 mV at the decision.
     - serious
     - Every comparator input now reaches its gate through a track switch that opens
       on ``fl_bst``, ahead of the comparator clock, and holds a gate capacitor, so the
       kick stays inside the comparator and both pairs take the same kick (failure
       note 35). ``fl_bst`` comes from a booster of its own.
     - ``flash`` bench (in-situ outer thresholds of both flashes, row
       ``flash_threshold``), ``cmp_offset`` (``threshold_error``, ``tap_kick``,
       ``comparator_offset``), ``clkgen`` (the track opening is ordered before the
       comparator clock), ``ramp``.
   * - C3
     - ``valid`` rose a fixed three cycles after reset release while both common modes
       still settled, and the wake bench enabled at one phase of the clock only.
     - serious
     - Not fixed yet. Both common modes reach 2 mV of their final levels only 10 to 13
       ``clk_dig`` rises after reset release, 1.09 to 1.37 us after ``en``, so no count
       can wait for them within 1000 ns, and the loops need a faster start (failure
       note 30).
     - ``wake``, ``wake_code_error``, ``burst-second-wake`` and ``wake-enable-phase`` in
       ``signoff/pending``.
   * - C4
     - ``gain_mismatch`` was judged at tt alone, and ss_cold gives 3.99 %.
     - serious
     - The lock now runs the 30 samples at every corner. A booster drives the S&H OTA
       input reset, and the boosted holds start after it (failure notes 36 and 37). The
       ``gain`` deck could not be shortened without biasing its memory figure (failure
       note 38).
     - ``gain_mismatch`` and ``sha_memory`` at every corner.
   * - C5
     - The kit-cell logic gave wrong codes inside the converter with no known cause.
     - moderate
     - Found: ngspice's charge tolerance hid the kit cells from the step control. The
       gate-level top sets ``chgtol=1e-16``, and the gate netlist then gives the RTL's
       output at every edge inside the converter (failure note 27).
     - ``power`` and ``pdown``, which run the gate netlist.
   * - C6
     - The MDAC OTA's common-mode loop has 23.2 degrees at ff, -40 C, 1.98 V and high
       passives.
     - moderate
     - Not fixed yet.
     - ``crossing-mdac-cm-margin`` in ``signoff/pending``.
   * - C7
     - The clean-clone CI run took 46 minutes, and the lock adds 90 ``gain`` runs.
     - moderate
     - Not met. The ``gain`` deck keeps its run time (failure note 38), and the lock's
       120 mismatch runs, the ``flash`` bench and the slower gate-level ``power`` run add
       to the total. The run time of the whole CI is in the README.
     - The README's run-time table.
   * - C8
     - A merge left a conflict marker in the failure notes, and a section title of this
       document spoke of an issue.
     - minor
     - Both mended.
     - None needed.
   * - C9
     - ``make`` in a fresh clone ran the ramp for 24 minutes without a line of
       progress, printed one summary line and exited 2 on a missed row.
     - moderate
     - ``make`` prints the elapsed time every minute while the ramp runs, then every
       code beside its ideal code and error, and exits 0 whenever the simulation left
       its data. Judging the rows is ``make test``'s.
     - ``make`` in a fresh clone.

6. Review of the flash track switches
=====================================

The track switches and gate capacitors of the comparator, the ``fl_bst`` booster and the
removal of the clock neutralisers were given to one reviewer who had no part in them.
The reviewer ran copies of the ``clkgen`` bench with probe switches on the real
``fl_bst`` at ss_cold and ff_hot, ``settle`` at ss_hot and ff_hot and ``gain`` at ss_cold
on the schematic S&H, and a copy with fourteen switches on the 1 kOhm and 1 pF stand-in
of failure note 35 at ss_cold and ff_hot. ``flash``, ``ramp``, ``wake``, ``pdown`` and
``cmp_offset`` were not run in that review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 28
     - At ff_hot the signal gates of the outer comparators sit 8 mV below the reference
       gates at the decision, which moves comparator 1 to -12.4 mV, within the 15 mV
       row but close to it. 1.65 mV of the 8 mV is shown: while the fourteen signal
       switches open, their own charge pulls the S&H output down by 9 mV, against
       1.2 mV on a tap. The rest is not found.
     - moderate
     - Not fixed yet. A shared switch that freezes all four gates of a comparator before
       ``fl_bst`` falls would put that charge on the four gates alike.
     - ``flash_threshold`` and ``flash_common_mode``, the latter in
       ``signoff/pending``.
   * - 29
     - The size note of the track switch claimed about 1 mV of charge injection, while
       the held gate moves 5.5 to 7.3 mV at ss_cold and 10.3 to 11.2 mV at ff_hot, alike
       on all four gates.
     - minor
     - Note corrected.
     - None needed.
   * - 30
     - Failure note 35 said ``fl_bst`` has the timing of ``ps_bst``. Under its load it
       is 0.34 V lower at ss_cold, falls 0.26 ns later and rises through half its level
       1.9 ns later, which still settles a gate within 0.03 mV by +21 ns, and it still
       falls 0.41 to 0.65 ns before the comparator clock rises.
     - minor
     - Note corrected.
     - ``clkgen``, which orders the track opening before the comparator clock.
   * - 31
     - The ``clkgen`` bench does not check ``fl_bst`` at rest in power-down. The review
       copy reads 4.7 nV at ss_cold and 18 nV at ff_hot.
     - minor
     - Not added yet.
     - ``clkgen-fl-bst-rest`` in ``signoff/pending``.

