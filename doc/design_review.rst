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
     - Switch on-resistance sweep at ss_cold, 1.62 V (not built yet, listed in
       ``signoff/pending``); ``ramp`` at ss_cold.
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
     - Not fixed in this change. The reset needs boosted nfets and a phase of its own
       from ``clkgen``, with a window of at least 1.5 ns at ss_cold.
     - ``ramp`` at ss_cold (listed in ``signoff/pending``). The ``gain`` row runs its
       mismatch samples at tt only.
   * - 21
     - While the CMFB hold lasts, the OTA outputs are clamped onto ladder tap 16 and
       push their start-up current into it. At ff_hot tap 16 rises to 1.46 V before the
       release, and the sense capacitors keep that level. The S&H output common mode is
       383 to 399 mV above tap 16 at 150 to 250 ns and 13 mV above it at the eighth
       edge.
     - serious
     - Fixed after this review. The hold clamps tie both OTAs' outputs to the ``vcm``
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
