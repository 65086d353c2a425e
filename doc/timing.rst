======================
rigpipe6 clock phases
======================

clkgen starts one full-rate sequence on every edge of ``clk`` (R rising, F falling, half
period 90.9 ns). Channel A tracks while ``clk`` is high and channel B while it is low. The
late events are self-timed from the comparator clock by MOS delay chains, never placed at
mid-phase. Plain phases swing from 0 to vdd, and ``_bst`` phases from 0 to about vsum plus
vdd, so an nfet whose source sits at vsum gets a gate drive of about vdd.

1. Phase table
==============

The table gives the planned window of each phase. The clkgen bench prints the measured
time of every event and its margin to the next edge.

.. list-table::
   :header-rows: 1

   * - Phase
     - High during
     - Drives
   * - pa
     - R+4 to F+2.5 ns
     - S&H channel A input switches, MDAC bank 1 sampling
   * - pb
     - F+4 to R+2.5 ns
     - S&H channel B input switches, MDAC bank 2 sampling, bank 1 amplify
   * - ps_bst
     - e+4 to e'+0.3 ns, every edge
     - S&H shared full-rate bottom-plate switch, whose opening sets every sampling instant
   * - pa_bp_bst, pb_bp_bst
     - R+4 to F+1.5, F+4 to R+1.5 ns
     - S&H channel bottom-plate switches
   * - ha/ha_bst, hb/hb_bst
     - F+5 to R+3.2, R+5 to F+3.2 ns
     - S&H hold switches, output side and summing side
   * - m1_sum_bst, m2_sum_bst
     - R+4 to F+0.3, F+4 to R+0.3 ns
     - MDAC summing node to vsum while sampling
   * - m1_amp_bst, m2_amp_bst
     - F+4 to R+2.5, R+4 to F+2.5 ns
     - MDAC summing node to the OTA input while amplifying
   * - cma, cmb
     - as m1_sum_bst and m2_sum_bst, one gate earlier, 0 to vdd
     - CMFB phases of both OTAs
   * - cmp
     - e+0.8 to e+12 ns
     - comparator clock of both flashes
   * - l1, l2
     - F to F+10, R to R+10 ns
     - decision latch of each MDAC bank, transparent
   * - clk_dig
     - rises at e+10 ns
     - logic clock
   * - ch, run
     - clk level; registered en and rdy
     - channel of the stage-1 decision; CMFB run or hold

2. Measured events
==================

The clkgen bench at tt places the shared-switch opening at +0.80 ns, the comparator clock
at +1.60 ns, the channel bottom-plate opening at +2.39 ns, the input switches at +3.48 ns
and the end of the hold at +4.18 ns. Every rise of the next phase comes at +5.2 to +5.6 ns, except the start of the
incoming hold, which a delay in the phase decode holds back by a further 1.1 ns.
At ss_cold the same events come at +1.18, +2.25, +3.60, +5.24 and +6.35 ns, and the next
phases rise at +7.1 to +7.7 ns. The gap between the end of one hold and the start of the
other is 1.98 ns at tt and 1.96 ns at ss_cold (``hb`` falling to ``ha`` rising, the
shorter swap), because a delay in each phase decode holds back the start of the incoming
hold, so the OTA input reset has time to conduct. The boosted hold lines ``ha_bst`` and
``hb_bst`` start two gates later still, 1.13 ns after the plain line at ss_cold and 0.70 ns
at ff_hot (``clkgen`` bench at 50 % duty, started at 22:36 UTC on Wed Dec 23 2026), so the
summing-side hold switches close only after the boosted reset has turned off. Both lines
of a hold end together. The late
events (latch close, clk_dig, comparator reset) stay 67.4 ns or more ahead of the next
edge at every corner and at 49 % and 51 % duty, so the order holds everywhere. The margin
is the smallest ``clkgen_margin`` of the CI run on a clean clone of commit 90089bb
(started Wed Dec 23 09:20:19 UTC 2026). The event times above come from earlier
``signoff sim signoff/rigpipe6.toml clkgen`` runs of the same clock generator.
