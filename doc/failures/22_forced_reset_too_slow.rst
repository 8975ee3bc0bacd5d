Forced reset too slow for a stalled ring
========================================

The hub may take ibias away before it drops en. The ring then slows down on the decaying
bias and stops part way through a ramp. Where it stops in the n2 ramp, n1 and n4 are both
low, the reset window of the enable latch stays shut, and only the forced reset (the weak
pull-up XPW charging the 54 fF MIM XCD on node d) can clear the latch once en is low.

With en falling 20 ns after the reference was removed, no phase at any corner needed the
forced reset. The ring still ran on the decaying bias and parked through its window within
0 to 12.9 ns of en falling (``lockup_phase`` with a 20 ns gap, extracted core, five
corners). It kept switching for 110 to 180 ns after the removal at tt and ss_cold, with
about six cycles that grew longer each time. With a 200 ns gap it had stalled in the n2
ramp at two of the four phases, and the landed forced reset (XPW 0.15 um by 8 um) parked
it 66.7 ns after en fell at tt and 99.2 ns at ss_cold, and not within the 110 ns of the
run at ss_hot, against the hub's wait of 100 ns. The weak pmos has the least current at
ss, 85 C, where the leakage of XND also works against it.

A pull-up of 4 um length was tried first, in runs of the extracted netlist with only that
line edited. It parked within 63 ns at ss_hot, 52 ns at ss_cold and 22 ns at ff_cold. The
drawing of the shorter device was not clean, because the extraction found d shorted to
en in the enable column. It is held in commit f1e434f and was taken out in the next one.

Fix: XPW is 0.3 um by 8 um, with the same length and twice the width, which gives the
same current as the 4 um device and draws cleanly (DRC and LVS clean). The lock-up
bench by phase (``lockup_phase``, project row ``lockup_park``) now drops en 200 ns after
the removal and parks within 66.1 ns at every corner (ss_hot worst). At ff_cold the forced
reset acts 27 ns after en falls, more than five periods after the reset window of a
running ring, so it never cuts a clk pulse short.
