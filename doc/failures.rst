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
11 to 13 mV against a 3 mV target, which stays open.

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
rises (OTA wake transients, every corner). This stays open.

16. CMFB hold in the dead zone
==============================

At ss_cold the CMFB bias level is about 0.78 V, where neither the static nfet hold nor
the output gates conduct, so the output sat 300 mV high before run rose. A booster that
runs from the first ib current until run rises now drives the hold switches, and the
error before run is -0.2 to -4 mV.
