===========================
rigpipe6 design failures
===========================

Each entry records a circuit that did not work during the first cut, its cause and the
fix now in the schematic. Figures name the run that showed them.

1. Bootstrapped switch pulls its source at turn-off
===================================================

The S&H output took a 200 mV common-mode dip 2.6 ns after every edge, and each held
sample came out 2.4 % too large plus 3 mV (S&H and MDAC with ideal phases, tt). The
capacitor bottom pull-down of each bootstrapped switch turned on with the inverted phase
while the lift device was still on, so for a moment it shorted the switch's source to
ground. For the MDAC sampling switches that source is the S&H output, and the OTA was
still slewing when the channels swapped, so the floating summing nodes took 18 mV of
differential charge into the next hold. The pull-down now waits for a copy of the
inverted phase delayed by two long-channel inverters. The same run then gave S&H errors
below 0.9 mV.

2. CMFB bias level taken from the bias diode
============================================

Using the OTA's bias diode as the CMFB bias level left the output common mode 10 mV off
tap 16, because the diode and the sinks differ in drain voltage and finger count. A
replica branch with equal finger widths now sets the level, within 1.5 mV at every corner
(operating point of the OTA drafts).

3. CMFB dummy switches
======================

Dummy switches added against charge injection in the CMFB moved the output common mode
by 6 to 13 mV instead of cancelling it, and were removed.

4. Ladder top switch
====================

With its body on vdd the pfet that connects the ladder to vrefp was 42 kOhm at ss_cold,
because its threshold with body effect is about 1 V against 1.15 V of gate drive. The
body now sits on vrefp, which gives 61 Ohm (0.34 % of the ladder) at ss_cold.

5. Comparator kickback through the tail
=======================================

With 0.2 pF on each tap, the falling tail coupled through the input pairs and moved a tap
by 30 mV, so the m = 13 threshold was 35 mV off. The taps now carry 0.8 pF each, and
small clock-driven nfet capacitors on each input cancel part of the kick. The threshold
error is within 3 mV at every corner (cmp_offset bench), and the tap kick is still
11 to 13 mV against a 3 mV target, which stays open. Entry 20 resizes the capacitors.

6. Comparator input pair with clocked switches above it
=======================================================

With the pair sources on vss and clocked switches above the pairs, charge sharing fired
the latch before the inputs could integrate, and the offset sigma rose above 10 mV. The
tail switch is back below the pairs.

7. Comparator offset from the latch state
=========================================

A NAND SR latch loaded the two latch nodes differently depending on the held decision,
which gave -7 mV of offset at ff_hot. Inverters now buffer the latch nodes into a NOR SR
latch, and the offset is -0.6 mV.

8. Folded follower for vsum
===========================

A pfet level shift for vsum needs its reference above Vsg plus 0.2 V, and Vsg is about
1.1 V, so the shifted node sat at 0 V. vsum is now a resistor into a diode-connected
nfet, decoupled with 1.6 pF. It spans 1.00 to 1.25 V over the corners.

9. Long pull-up outside the model's range
=========================================

A pfet of W = 0.42 um and L = 20 um fails the model's parameter check at ss (negative
Pclm). The start-up pull-up is L = 8 um.

10. vsum collapsed under the boosters
====================================

In the whole converter vsum sat at 0.87 to 0.94 V instead of 1.1 V (analog core with a
slow input ramp, tt). The nine boosters in clkgen stack their capacitors on vsum and draw
about 12 uA from it on average, while the bias fed vsum from a 15 uA branch through a
resistor into a diode, so the diode starved. The branch now carries eight units (about
80 uA at tt) with the resistor and diode scaled to keep the level, and vsum holds 1.08 to
1.10 V in the same run.

11. Enable latch with shared stack nodes
========================================

The input and keeper tristates of one enable-latch output shared their series-stack node
names, so the master latch never updated and the phases kept running in power-down
(76 uA, clkgen design run). Each tristate now has its own internal nodes, and clkgen draws
0.11 to 0.16 uA in power-down (clkgen bench, every corner).

12. Shared-switch booster recharge
==================================

ps_bst is low for only about 3.7 ns per half period. A W = 2 um precharge pfet could not
restore its booster capacitor, and the boost fell to 1.0 V at tt. That booster's
precharge pfet is W = 8 um, and every boosted line reaches vsum plus 1.45 to 1.71 V over
the corners (clkgen bench).

13. Booster bottom plate below ground
=====================================

Releasing the booster's bottom-plate pull-down as the pass pfet turned on let the line
draw its first charge from the floating plate. The plate fell to -0.54 V and one nfet saw
2.47 V at ff_hot. The pull-down is now released by a slow (L = 2 um) drive, which gives
-0.19 V and 2.10 V. Lifting the plate from vsum instead made the top plate run ahead of
the line and was dropped.

14. Unequal rise and fall in a delay cell
=========================================

A delay cell of one weak stage and a restoring inverter had 0.69 ns and 0.94 ns for its
two edges at ss_cold, which over five cells would have overlapped the +3.2 ns and +4 ns
events. Each cell has two weak stages, so the two edges see the same delay.

15. OTA bias slower than the bias block
=======================================

With ib present, the folding-source gate line of each OTA (about 11 pF, pulled to vdd in
power-down) took about 700 ns at tt to come down on 10 uA. A pull-down while run is low
shortens it, but the output common mode is still 17 to 84 mV off tap 16 150 ns after run
rises (OTA wake transients, every corner). Entry 18 records the fix.

16. CMFB hold in the dead zone
==============================

At ss_cold the CMFB bias level is about 0.78 V, where neither the static nfet hold nor
the output gates conduct, so the output sat 300 mV high before run rose. A booster that
runs from the first ib current until run rises now drives the hold switches, and the
error before run is -0.2 to -4 mV.

17. Flash kickback carried into the next hold
=============================================

The S&H channel sampled on the falling edge had 12 % more gain than the other (``gain``
bench, every mismatch sample). The stage-1 comparators fire while the old hold is still
connected, and their kick leaves the OTA inputs 40 to 46 mV apart when the hold opens.
The input pair's gate capacitance (about 0.5 pF, as large as Cs) then carried that
charge into the next hold. A transmission gate (W = 24 um each) now shorts the OTA
inputs while neither hold switch is on, driven by a NOR of ``ha`` and ``hb`` in
``sha_core``. A pair of series pfets tried first did not conduct, because the summing
node sits near 0.95 V and the pfets' threshold with body effect is about 0.75 V, and a
NOR with 2 um pfets turned the gate on too late for the 0.5 ns gap. With the wide NOR
the inputs settle to within 0.5 mV before the next hold, and the channel gain mismatch is
0.27 % (``signoff sim ... gain --corner tt --samples 0``). The gap is about 0.5 ns wide
at tt, so its margin at the slow corners is still to be run.

18. CMFB released before its level existed
==========================================

The S&H output common mode was 0.42 to 0.63 V above tap 16 at the fourth to sixth edges
after enable and still 119 mV above it at the eleventh (copy of the ``gain`` deck at tt
without mismatch, inner nodes saved). The start-up kick that pulls the folding-source gate line down
stopped as soon as ``run`` rose, so the line settled on the bias diode alone and the
CMFB level ``cmref`` reached its final value about 450 ns after enable. The hold then
released the sense capacitors with ``cmref`` near 0.5 V. The kick now runs until the OTA's
own current detector trips, whatever ``run`` does, and the CMFB hold ends only when
``run`` is high and the detector output, delayed by about 25 ns through a res_high_po and
cap_mim_m3_1 RC, is high. The refresh capacitors are about twice the sense capacitors,
so the error left at release falls about three times each period. In the same deck the
S&H common mode is 19 mV off tap 16 at the eighth edge and 2.4 mV off at the eleventh.

19. CMFB refreshed during the flash kick
========================================

The CMFB phases came from ``pa`` and ``pb``, which open 3.4 to 3.6 ns after the edge,
while the comparator kick moves the OTA outputs. The refresh capacitors left with part
of the kick on them every period, and the common mode settled 43 to 92 mV above tap 16.
Both CMFBs now take ``m1_sum_bst`` and ``m2_sum_bst``, which open 0.3 ns after the
edge, before the comparator clock rises.

20. Comparator kickback compresses the stage-1 thresholds
=========================================================

With the common mode right, a -0.25 V input gave five stage-1 decisions instead of three
and the residue saturated. Each input device draws its channel charge from the S&H
output when the tail falls, which is in proportion to the input, so the fourteen
comparators together pulled the held differential from -250 to -195 mV while they
decided. The neutralising capacitors on the comparator clock were too small (W = 1 um).
At W = 6 um the old clock driver could not move the load and the comparators fired after
the hold swap, and a local clock buffer for the neutralisers lagged the tail by 0.5 ns
and cancelled nothing at the decision. The neutralisers are now W = 3 um on ``cmp``
itself, and ``clkgen`` drives ``cmp`` through two more inverters (16 and 40 um pfets).
The kick at the decision falls to about 45 mV, and the flash gives three and eleven
decisions at -0.25 and +0.25 V. Some decisions still land up to 40 mV past a threshold,
which is beyond the 31.25 mV redundancy and gives 1 LSB code errors on the ramp.

21. Unknown band in the logic input bridges
===========================================

The ramp at tt showed codes 4 LSB off at samples where the comparator decisions were
right. The input bridges of the co-simulated logic had an unknown band from 0.4 to
0.6 of the supply, and whenever ngspice placed a time point inside it, ``clk_dig`` went
from 0 to X to 1. Icarus counts both steps as rising edges, so the pipeline advanced
twice and paired a stage-1 decision with the wrong residue. The bridges now switch at
half the supply with no unknown band.

22. OTA start-up current lifted tap 16 while the CMFB was held
==============================================================

While each CMFB is held after enable, its OTA outputs were clamped to ladder tap 16, so
the start-up current of the folding sources (the kick runs until the current detector
trips) flowed into the ladder. In a copy of the ``wake`` deck with inner nets saved, at ss_cold with the code-55 input, tap 16
rose to 1.145 V at the release instead of 0.90 V, the sense capacitors kept that level,
and the S&H output common mode was still 80 mV above tap 16 at the ninth edge and 26 mV
at the tenth, so a valid code came out 2 LSB off (design review case 21). The hold
clamps now tie both OTAs' outputs to the ``vcm`` input, which comes from the bench
through 50 Ohm and can take the current. The same copy now gives -10 and -6 mV at those
edges, and ``signoff sim`` of ``wake`` at ss_cold gives every valid code within 1 LSB
(542.6 ns at both inputs). ``vcm`` and tap 16 differ by about 1 mV, so the
charge left on the sense capacitors at the release is still right to within that. At
the release the MDAC's ``cmref`` is still 40 mV above its final level at ss_cold, and
the MDAC output common mode swings to -112 mV for one edge before it settles, which the
wake codes tolerate.

23. Phase-buffer nets shorted in the S&H layout
===============================================

The first extraction of ``sha_core`` found ``dm_pa``, ``dm_pb``, ``dm_ha`` and ``dm_hb``
joined into one net. The layout script mirrors channel A's switch row into channel B
through a map of net names, and the ``dm_*`` nets were missing from the map, so the
mirrored half reused channel A's track along the whole row. The map now holds them, and
LVS matches.

24. Dummy capacitors left floating
==================================

LVS drops shorted dummies, so it passed while the ring that ties the twenty dummy units
had no via2 down to the vss spine. Reading the extracted netlist showed the dummies on a
floating net. The via is now drawn at both spines.

25. Gate contacts too close to p-diffusion, and a small metal3 island
=====================================================================

Magic's full rules flagged licon.9 and psdm.5a, because each poly contact sat 0.19 um
from p-diffusion against 0.235 um, and met3.6, because the metal3 island under the boot
capacitor's top-plate via was below the minimum area. Every gate contact moved 0.06 um
further out, and the island is now 0.6 by 0.45 um.

26. Unequal coupling of the bottom-plate buses to the summing tracks
====================================================================

The first drawn array gave -0.065 % between the A- and B- sampling capacitances, met but
lopsided, because the bottom-plate buses under the array couple to the summing-node
tracks of the switch row and A- and B- sat at different distances from them. The device
rows moved 4 um further down, which gives -0.043 %. The rest comes from the summing
tracks changing level from row to row, which channels A and B cannot share exactly.

27. Kit-cell logic gives wrong codes inside the converter
=========================================================

To shorten the ramp, the ramp and wake decks were moved from the d_cosim logic to the
Yosys netlist in kit cells (``adc_top_gates.sp``), which the power benches already use.
The whole ramp at tt then ran in 1019 s of CPU against 1728 s before, but 14 of its 64
codes were wrong, up to 41 LSB (for example 63 for an expected 22). A copy of the deck
with the logic's inputs saved showed every stage-1 and stage-2 bit clean at each rise
of ``clk_dig`` (no bit within 2 ns of changing, none between 0.3 and 1.5 V), a
``clk_dig`` edge of 0.7 ns and a high time of 5 ns, while the registered code was
wrong at 3 of 24 edges (8 read as 59, 16 as 28). The same gate netlist alone, with
clean inputs and a 0.5 ns clock edge, gives every one of 121 codes right.

The cause was the time step, not the circuit. The kit's cell netlists give no junction
areas, so each cell transistor holds about 1 fC (an estimate from gate area), under
ngspice's default charge tolerance of 10 fC, and the step control did not see the cells.
In a 2.6 us copy of the ramp deck at tt with the flops' nets saved (started Wed Dec 23
21:26:11 UTC 2026), each step holding a ``clk_dig`` rise was 0.35 to 0.56 ns long.
Within one such step ``clk_dig`` rose to 0.8 V, ``stage1_count_0`` switched and the xor
ahead of the ``code2`` flop settled, so that flop took the new value. The same happened
ahead of ``code_ch`` and ``valid``, and 7 of 29 edges differed from the RTL fed with the
same inputs. The 0.7 ns ``clk_dig`` edge was only the line between two such points. The
co-simulated logic was never affected, because its bridges cut the step to about 30 ps
at each edge. ``adc_top_gates.sp`` now sets ``chgtol=1e-16``, and the same copy (started
22:24:38) gives the RTL's output at all 29 edges and the d_cosim run's codes at all 18
ramp samples it reaches, and a copy at ff_hot (started 23:12:09) agrees at all 29 edges.
A hold check of the mapped netlist in OpenSTA, with an ideal clock and a 0.7 ns clock
transition, leaves at least 0.15 ns at the fast, typical and slow Liberty corners. The
power run now takes about 21 minutes at tt (1.31 mW in a copy of its deck), so its
time-out is 45 minutes. The ramp and wake decks stay on the co-simulated logic, which
runs the first 1.5 us of the ramp in 424 s of CPU against 653 s with the kit cells.

28. Gap between holds too short for the OTA input reset
=======================================================

The incoming hold started when tap 5 of its delay chain arrived, 0.45 ns after the other
hold ended at ss_cold (0.83 ns at tt), so NOR(``ha``, ``hb``) in ``sha_core`` never
switched, the input reset never conducted, and channel A's gain came out 4.8 to 5.0 %
above channel B's (``gain`` at ss_cold, two mismatch samples). Each phase decode of
``clkgen`` now feeds tap 5 to its hold gate through two inverters, the first with an
L = 4 um nfet, which slows only the start of the hold. The gap is 1.96 ns at ss_cold
and 1.98 ns at tt, and every margin and order check of the ``clkgen`` bench holds at
the four corners and at 49 to 51 % duty. The mismatch at ss_cold only fell to 2.6 to
3.5 %, and a 3.6 ns gap (L = 8 um) gave 3.1 %. The transmission gate itself is weak
there: a DC sweep of the W = 24 um pair at 1.62 V and -40 C gives about 2 kOhm at
1.1 V, where the pfet alone conducts. A copy of the netlist with a W = 60 um pfet and a
stronger ``gap_b`` inverter took the nominal mismatch at ss_cold from 4.38 to 2.76 %,
but the memory figure of the ``gain`` bench (the share of the other channel's previous
sample in a hold) only from 3.72 to 3.52 %, against 0.065 % at tt. So the reset is not
the main cause at ss_cold, and the wider pfet was not taken. The ``ron`` run of the same
day reads ``vsum`` at 0.88 V at ss_cold (the plan wants about 1.1 V) and ``ps_bst`` at
only 2.12 V, so the shared bottom-plate switch has 2.4 kOhm at 1.1 V and 14.7 kOhm at
1.2 V. That is the lead for the next attempt, not a proven cause. The ``ron`` run
started at 09:28 on the same day, after the hold start was delayed, sees ``gap`` swing
to 1.66 V and ``gap_b`` to -0.08 V, yet gives the reset pair 26.4 kOhm at 0.90 V, a
time constant of 13.2 ns against a 2 ns gap, so the reset removes only a small part of
the kick at ss_cold. A reset that conducts at 0.9 V from a 1.62 V supply needs a
boosted gate, as case 20 of the design review said. The ``sha_memory`` row (at most
0.5 %) and the ``ramp`` at ss_cold stay in ``signoff/pending``.

29. Comparator offset moved by a new device order
=================================================

After the ladder and the MDAC bank were drawn again as levels of leaves, the same
comparator circuit (netgen match) gave a 3 sigma offset of -13.47 mV over 30 samples at
tt against -10.29 mV before, which misses the 12 mV row. The kit's mismatch draws are
taken in netlist device order, so a new order hands them to other devices, and the
row's margin lies inside the spread of a 30-sample estimate. The comparator's devices
are kept in their old order, which does not bring the draws back, because the ladder
ahead of them changed. The figure of this release is the one of its CI run, and the
margin needs larger input pairs or a 300-sample check.

30. Valid codes before the common mode settles after a burst
============================================================

The first ``burst`` run (``make burst`` started on Wed Dec 23 08:32:07 UTC 2026, tt and
ff_hot) gave its second wake-up's first valid codes 4 LSB off at both corners (51 for
55, three codes at tt), and its first wake-up, with ``en`` 80 ns after a clock edge, 8
LSB off at ff_hot (47, then 51, 51, 53, 54 and 54 before 55). A copy of the tt and
ff_hot decks with inner nets saved shows the S&H output right from the first hold
(0.366 V for a 0.367 V input), but its common mode 117 to 178 mV below tap 16 at the
second and third holds after ``run`` rises, and the MDAC residue 0.39 to 0.54 V too
large for three holds, with its own common mode 100 to 500 mV low. Both common modes
fall by about half a period at a time, the rate of the switched-capacitor refresh, so
the first codes come while the CMFBs still settle. ``cmref`` of the S&H OTA is 0.813 V
at the second release at tt against 0.769 V in steady state, because it rests higher
during power-down, and 0.684 V at the first release. The ``wake`` bench enables 80 ns
later in the clock period, where the same codes happen to be within 1 LSB. Not fixed
yet: ``valid`` four clock edges later would cover every case seen, at a wake-up time of
about 905 ns, and a faster CMFB start or a ``cmref`` held at its level in power-down
would remove the cause. The burst rows stand in ``signoff/pending``.

Copies of the wake deck with both common modes saved, at code 20, the four corners and
two enable phases (``en_at`` 400.3 and 480.3 ns, started from 21:31 UTC on Wed Dec 23
2026), show the size of it. ``en`` is registered on falling clock edges only, so ``en``
just after a falling edge waits 176 ns for ``run`` and wakes 102 ns later than the wake
bench's own phase. At the fourth ``clk_dig`` rise after reset release, where ``valid``
rises, the S&H common mode is up to 85 mV and the MDAC common mode up to 156 mV from
its final level (ff_hot), and both roughly halve every period. The first clocked edge
steps the MDAC output common mode by 0.3 to 0.6 V, and ``cmref`` of the S&H OTA is
still about 45 mV high there and settles with a time constant of about 100 ns. Both come
within 2 mV of their final levels only at the 10th to 13th rise, 1.09 to 1.37 us after
``en``, so no count of ``clk_dig`` rises can wait for them and keep the wake-up within
1000 ns. A count of seven rises, the latest that keeps the late phase within 1000 ns
(912 to 918 ns, eight give 1003 to 1009 ns), gave every mid-range code within 1 LSB in
those copies and the burst at tt within 1 LSB (``burst_wake`` 902.77 ns, started 23:22).
It was run with the flash of failure note 33, not with that of note 35, and is not in
this release. The common-mode loops need a faster start, with the MDAC banks and
``cmref`` settled before the holds are released, and ``valid`` and the burst rows stay
in ``signoff/pending``.

31. Loop benches read the phase margin without folding it
=========================================================

The ``crossings`` run printed a common-mode phase margin of 421.8 degrees for the S&H
OTA and 389.1 degrees for the MDAC OTA at ff_cold_rchigh, because ``cph`` unwraps the
phase from the lowest frequency and the benches added 180 degrees to it as it came.
Both loop benches now fold the margin into -180 to 180 degrees. Run again, the S&H
common-mode loop has 64.2 degrees there and the MDAC common-mode loop 23.2 degrees
(29.1 with the other CMFB phase state), against at least 45, with a crossover of 85 to
89 MHz instead of about 28 MHz at the other crossings. The locked corners never wrapped
(80 to 89 degrees at tt). The MDAC CMFB at fast transistors, -40 C and high resistors
is not fixed yet and stands in ``signoff/pending``.

32. The vcm clamp leaves the OTA inputs without a common mode at wake-up
========================================================================

The CI run on a clean clone of commit 90089bb (started Wed Dec 23 09:20 UTC 2026) ended
SIGNOFF FAIL: ``ramp_tt`` gave 2 LSB, ``wake`` no figure at five of its eight points,
and ``wake_code_error`` up to 11 LSB at ff_hot, rows met before the clamp of failure
note 22 moved from tap 16 to ``vcm``. A review of that change, run in copies of the
``wake`` deck at ff_hot, found the cause: nothing sets the OTA input common mode while
the CMFB is held, so the inputs rise from near 0 V by charge sharing with the sampling
capacitors (0.12, 0.73 and 1.04 V at edges 6 to 8 against 1.27 V), and both output
common modes sit 100 to 450 mV low for about 1 us. With the clamp back on tap 16 the
same deck gives 1 LSB and 537.9 ns, because tap 16 then rose and happened to
precharge the inputs. The same review measured up to 796 uA and 19.8 pC into ``vcm``
at each wake-up at ff_hot. Not fixed yet: the OTA inputs need their own precharge to
``vsum`` while the CMFB is held, with the hold released only once ``cmref`` is final.
With the clamp back on tap 16 (the hold leaf's ``vcm`` pin tied to ``tap16`` at both
OTA levels, not committed), ``signoff sim`` of ``wake`` at the four corners, started at
12:39 on the same day, gave every point within 1 LSB and 537.8 to 544.0 ns except
ss_cold with code 55 (2 LSB, case 21 of the design review). The ramp was not rerun
that way. The committed design keeps the ``vcm`` clamp, so the rows above stand in
``signoff/pending`` with the figures of the CI run; the next step is the input
precharge, checked against both clamp targets. The precharge was then added, and the
steady-state codes near the ends of the range turned out to be the larger part of
these misses (failure note 33).

33. The flash kick moves the S&H output at the stage-1 decision
========================================================

Both OTA hold leaves now also precharge their inputs to ``vsum`` while the CMFB is held
(transmission gates SIpn/SIpp and SInn/SInp, minimum size), as failure note 32 asked.
``signoff sim signoff/rigpipe6.toml wake`` with it (started 14:34 UTC on Wed Dec 23
2026) gave 3 and 4 LSB at tt and 7 and 4 LSB at ff_hot, and ``ramp`` at tt gave 2 LSB
with 13 codes off. The precharge alone does not mend the wake or the ramp.

The ramp's misses are not a wake-up effect. Its 13 wrong codes at tt are the same
samples, with the same codes, as in the CI run of commit 90089bb: near both ends of the
range a code is pushed to the next stage-1 level boundary (ideal 2 and 3 read 4, 6 and
7 read 8, 57 reads 55, 61 reads 59). The wake deck at ff_hot with the input at code 1
shows the same in steady state. From 1.34 us on every code is 4. A copy of that deck
with inner nets saved shows why. The S&H holds -0.476 V differential, but when the
comparator clock rises the flash kicks its output by up to 70 mV differential and its
common mode from 0.89 V to 1.05 V and then to 0.75 V, so at the decision the first
comparator sees -0.42 V against its -0.39 V threshold and decides one level high. The
residue is then -0.87 V, beyond the range of the second flash, and the code sticks at
the level boundary.

``signoff sim ... wake --corner ff_hot --at vdc=-0.4766 --schematic`` on detached
checkouts of earlier commits gave 0 LSB and 538 ns at 783df33, the last release that
met ``ramp_tt``, and 11 LSB at 6df38eb, 5eccf10, f6cc361 and 09a09d9 (the first two
with the wake deck of f6cc361, which runs the d_cosim logic). The same run of today's
design gives 7 LSB. At f6cc361 and 09a09d9 the 11 LSB are the wake-up transient of
failure note 32, and from 1.34 us on their codes are 1. With the clamps moved back to
tap 16 in copies of those two decks and of today's, the codes read 1 or 2 for a few
samples after ``valid`` but settle at 4 from 1.06 to 1.25 us on. The same converter at
the same DC input thus settles at either code depending on its history, so the
stage-1 decision near the ends of the range has no margin left against the kick, and
moving the clamps back alone does not mend it.

Not fixed yet. A copy of today's ff_hot deck with a comparator whose neutralisers are
driven from a follower of the clock (failure note 34, taken out again) still settles
at code 4. The flash needs its kick kept off the S&H output at the
decision, for example by a preamplifier or an input buffer, and the ramp and wake rows
stay in ``signoff/pending`` with the figures of the CI run.

34. Neutralisers released ahead of the tail
===========================================

The ``cmp_offset`` bench gave a tap kick of 10.0 to 14.1 mV and an m = 13 threshold
error of 6.0 to 11.2 mV (``signoff sim ... cmp_offset --corner C -j 1 --samples 0`` at
the four corners, started at 14:38 UTC on Wed Dec 23 2026). A copy of the tt deck with
the inputs at the m = 13 threshold and inner nets saved shows where it comes from. The
tail node rests at 0.83 V in reset and falls to ground only while ``clk`` passes 0.9 to
1.4 V, when the drain reset pfets let go, so the reference pair forms its channel then
and draws its gate charge from the taps. The clock-driven neutralisers give their
charge back while ``clk`` is still below the tap voltage minus a threshold, about
0.1 ns earlier. Tap 29 was therefore pushed up by 12.0 mV before the tail fell and
pulled 7.9 mV below its level after it. Without the neutralisers the pull alone is
14.2 mV, and the tap is still 9 mV low 0.5 ns later, because the charge spreads along
the ladder instead of flowing back from the references. With every tap held stiff the
threshold error is 16.8 mV, which comes from the kick on the inputs (50 Ohm and 0.5 pF
in the bench), so the old 8.4 mV was partly the reference kick cancelling the input
kick.

The neutralisers D1 to D4 (W = 3 um, unchanged) now sit on a local node ``clk_follow``
instead of ``clk``. An nfet follower F1 (W = 16 um, L = 0.15 um) from ``clk`` lifts
``clk_follow`` one threshold below the clock, so the neutralisers let go while the tail
falls, and a weak pull-down F2 (W = 0.42 um, L = 8 um, gate on vdd) resets it while
``clk`` is low. This covers the pull while the tail falls, but the pairs draw about
40 % more as their drains fall into triode. Two drain sensors (I1 to I4, pfet W = 3 um
at L = 0.25 um, nfet W = 0.5 um) turn ``left_drain`` and ``right_drain`` into
``left_low`` and ``right_low``, and four second neutralisers D5 to D8 (W = 1.5 um,
L = 1 um), one on each input, sit on the sensor of their own device's drain. The inputs
get the same treatment as the references, so the input kick and the reference kick
shrink together and the threshold error stays small. The comparator keeps its port
order and every old instance name and size, and the new devices follow the old ones in
the netlist. Only the net on the sources and drains of D1 to D4 and the ten new devices
changed, so no netgen comparison was run.

The same four runs now give the figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tap kick before (mV)
     - Tap kick now (mV)
     - Threshold error before (mV)
     - Threshold error now (mV)
   * - tt
     - 11.98
     - 4.16
     - 8.44
     - -1.08
   * - ss_cold
     - 10.01
     - 5.11
     - 11.23
     - 0.10
   * - ss_hot
     - 11.26
     - 4.09
     - 6.32
     - -1.02
   * - ff_hot
     - 14.11
     - 4.20
     - 6.03
     - -1.68

The "now" figures come from ``signoff sim ... cmp_offset --corner C -j 1 --samples 0``
started at 15:54 UTC. The 30 mismatch samples at tt (``signoff sim ... cmp_offset
--corner tt -j 2``, started at 15:57 UTC) give a comparator offset of -9.98 and 8.65 mV
at 3 sigma against 12 mV. Each comparator now draws about 0.39 pC from vdd per decision
instead of 0.19 pC (copy of the tt deck over one period), about 80 uW more for the 21
comparators. The ``power``, ``pdown``, ``leakage`` and ``clkgen`` benches were not run
with this change. ``signoff sim ... wake --corner tt -j 2 --samples 0`` (started at
16:24 UTC) gave 7 and 4 LSB at its two points and no wake time, the same figures as the
CI run of failure note 32 without this change, so the wake row still fails for that
note's reason. Whether the comparator change alone keeps the wake-up within 1 LSB was
not shown.

Not fixed yet: the tap kick is still above 3 mV. In copies of the tt and ff_hot decks
the rest is a pull of about 4 mV on tap 29 between the tail and the drain sensors, and
an early push on tap 3, whose low reference lets ``clk_follow`` release its
neutralisers before the pair there draws. Tap capacitors of 1.2 pF (W = L = 24.5 um)
would make the ladder alone take 469 instead of 318 ns at tt and 583 instead of 395 ns
at ss_cold to bring tap 16 within 1 mV after enable, so they were not used. The
``tap_kick`` row stays missed.

Taken out again. The CI run on a clean clone of commit 4682368, which holds this
comparator and the OTA input precharge of failure note 33 (started 16:42 UTC on Wed Dec
23 2026 and stopped after its ramp and wake runs), gave the ramp 4 LSB at tt with 26
codes off, 5 LSB at ss_cold and ss_hot and 3 LSB at ff_hot, against 2, 2, 3 and 2 LSB
in the CI run of 90089bb, and ``signoff sim ... ramp --corner tt`` with the precharge
alone (started 14:34 UTC on the same day) gave 2 LSB with 13 codes off. The wake at
ss_cold gave 3 and 4 LSB, where it had met its row. The new neutralisers also act on
the comparator inputs, so they change the kick that the S&H output takes at the
decision (failure note 33). How they change it was not measured. The converter got
worse while the comparator's own rows in the ``cmp_offset`` runs above got better. The comparator is
back to its drawing before this note, and ``tap_kick`` and ``threshold_error`` stay in
``signoff/pending`` with the figures of the CI run of 90089bb. A comparator change must
be judged on the ramp as well as on ``cmp_offset``.

35. Crossed pairs that follow the input common mode
===================================================

The stage-1 thresholds moved with the common mode of the S&H output, because the
signal pair and the reference pair of each comparator share one clocked tail, and the
pair at the higher common mode takes the larger share of its current. A copy of the
``cmp_offset`` deck with the references of comparator 1 held at 0.9 V -+ 203.1 mV
gave the m = 13 threshold 120 mV high at an input common mode of 0.84 V and 79 mV low
at 0.96 V at tt (about 2 mV per mV), and 137 and 103 mV at ss_cold. Fourteen
comparators kick the S&H output by more than that at every decision (failure note 33).
A copy with all fourteen comparators on a 1 kOhm and 1 pF source, the ladder of the
project and the input near the m = -13 threshold put comparator 1's decision 41.9 mV
off at tt and 42.3 mV off at ss_cold, with the source kicked by 89 mV in common mode
and 78 mV differentially.

Three other front ends were tried in copies of that deck and dropped. Input devices in
triode with their sources on ground (the Lewis and Gray form) gave a threshold that
follows the common mode by less than 0.3 mV per mV at tt, but at ss_cold its pfet latch
stalls near mid-supply (the nfet and pfet thresholds add up to about vdd there), and
with the latch precharged high the latch nfets and the clocked switches in series with
the inputs carry their mismatch into the input at 2 to 5 times, so 16 of 30 mismatch
samples left the 45 mV search range of ``cmp_offset``. Larger series devices brought
that down to 0.6 times but pushed the inputs out of triode, and the common-mode
sensitivity came back to 0.6 to 2 mV per mV. A preamplifier with fixed tails has no
headroom, because at m = 13 its lower gates sit at 0.70 V and nfet_01v8 needs most of
that at ss_cold.

The comparator core is kept, and each of its four gates now reaches its input through
a track switch (nfet, W = 1 um) and holds a 5 by 5 um cap_mim_m3_1 (new leaf
``comparator_track``). The switches open on ``fl_bst`` falling, before the comparator
clock rises, so the charge that the decision draws comes from the gate capacitors and
never reaches the S&H output, the MDAC output or the ladder. At the threshold both pairs
see the same gate voltages, so both take the same kick. ``fl_bst`` comes from a second
booster in ``clkgen`` with the inputs of the ``ps_bst`` booster, so that the 84 switch
gates never slow the sampling instant. Under their load it is lower and slower than
``ps_bst`` (vsum + 1.14 V against vsum + 1.48 V at ss_cold, falling at +1.47 against
+1.21 ns and rising through half its level at +9.7 against +7.8 ns), which still
settles a gate within 0.03 mV of a 0.5 V step by +21 ns. The same 1 kOhm and 1 pF copy
gave comparator 1 within 3.3 mV at tt and 5.0 mV at ss_cold.

The ``flash`` bench then found stage-2 comparator 1 deciding high at ss_cold with -62,
-50 and -35 mV on its held gates (``signoff sim ... flash --corner ss_cold``, started
22:34 UTC, and a copy of its deck with the comparator's inner nets saved). The
neutralisers D1 to D4, whose channels sit on the now floating gates, lifted the gates
at the clock edge by 50 to 100 mV, more where the gate was higher, and the drains
took the difference before the pairs drew. Without them the same copy decided every
one of those inputs right. The kick that they were there to cancel no longer leaves
the comparator, so D1 to D4 are taken out.

The CI run on a clean clone of commit 24186ef (started Wed Dec 23 23:40:11 UTC 2026)
then gave the ramp 0 LSB at all four corners, the in-situ outer threshold error
(``flash_threshold``) -4.47, -2.37, 2.98 and -12.29 mV at tt, ss_cold, ss_hot and ff_hot,
the m = 13 threshold error of ``cmp_offset`` 0.56 mV at worst, the tap kick 1.66 mV at
worst and the comparator offset -7.26 and 7.36 mV at 3 sigma over 30 samples at tt. At
ff_hot the signal gates still sit 11.7 mV below the reference gates at the first
decisions of the ``flash`` bench (``flash_common_mode``, design review case 28), and
that is most of the -12.29 mV there.

36. OTA input reset that does not conduct at a 0.9 V common mode
================================================================

A copy of the ``gain`` deck at ss_cold with inner nets saved (started 21:33 UTC on Wed
Dec 23 2026) showed the cause of the 4.11 % ``sha_memory`` there. At the end of each
hold the OTA has not yet recovered from the flash kick, and its inputs are left 14 to
15 mV apart with the sign of the held sample. During the gap the W = 24 um reset pair,
with its gate at 1.62 V, only brought this down to 12.5 mV, and the incoming hold shared
the rest with its sampling capacitors through the input pair's gate capacitance. The
bottom plates and ``vsum`` were the same at both measured edges, so ``vsum`` and
``ps_bst`` were not the cause. With the reset nfet's gate driven to 2.5 V during the gap
in a copy, the memory fell to -0.024 %. A ``clkgen_booster`` in ``sha_core``
(``xgap_bst``, from ``gap_b``) now drives the nfet half of the reset, and the S&H core
layout gains a row for the booster and its 24 by 24 um capacitor below the phase
buffers, with the capacitor array unchanged.

37. Boosted reset still on when the incoming hold connects its summing plates
=============================================================================

With note 36 alone, ``gain`` at ff_hot (started 22:04:40) gave ``sha_memory`` -1.26 %
against -0.46 % before. ``gap_bst`` fell below 1.6 V only 0.36 ns after ``hb_bst`` rose,
so the incoming channel's summing plates were shorted together while its sampled plates
still floated. The phase decode of ``clkgen`` now starts ``ha_bst`` and ``hb_bst`` two
gates after ``ha`` and ``hb``, the first gate with an L = 2.5 um nfet, 1.13 ns later at
ss_cold and 0.70 ns later at ff_hot, and both lines of a hold still end together. An
L = 1 um gate still overlapped by 0.1 to 0.2 ns at ss_cold. ``signoff sim ... gain
--corner C --samples 0`` (started 22:29 and 22:32) then gave ``sha_memory`` 0.115 % at
tt, 0.034 % at ss_cold, 0.071 % at ss_hot and 0.121 % at ff_hot, and 30 samples at
ss_cold (started 22:52:03) gave ``gain_mismatch`` -0.475 % to +0.240 %. ``clkgen`` at
ss_cold and ff_hot kept its margin and order, and ``signoff/sha_core.toml`` ended
SIGNOFF PASS on the new drawing (started 23:36:36). ``make ron`` still reads the reset
nfet at ``gap``, so ``doc/ron.rst`` predates this change.

38. A shorter gain deck biases the memory figure
================================================

With the first sample at edge 4 instead of 8 (started 22:43:25), ff_hot gave
``sha_memory`` 0.367 % against 0.121 %, because the S&H output common mode reaches
0.90 V only about nine edges after enable, in the old design as well. A 10 ns print
step and four saved vectors did not shorten the run (141 s against 140 s at tt), since
the switching at each edge sets the time step, and ``method=gear`` ran slower. The deck
keeps its edge-8 start and its run time of about 140 s.
