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
