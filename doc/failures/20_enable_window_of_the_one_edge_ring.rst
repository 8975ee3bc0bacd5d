Enable window of the one-edge ring
==================================

The enable latch resets only while n1 is high and n3 is low, so that en takes effect early
in the low phase of clk. In the ring starved on both edges that window held the falling
ramp of n2 and lasted about a stage delay of S2 and S3. With S2 reset to vss at once, n3
rises within about 100 ps of n1, and the window became too short for the latch to flip.
On the extracted core at tt the disable bench took 4.5 periods to stop at one phase of en
and left clk running at the next (``disable: phase_1: clk is still high at the end of the
run``), at every corner.

Fix: the latch resets while n1 and n4 are both high. n4 stays high from the rise of n1
until the S4 ramp ends, which is most of the low phase of clk. The n3 inverter of the
latch is gone, and the two devices of the reset stack that are gated by ring nodes sit at
the two ends of that stack, so that each joins the latch by a node of its own and the
drawing keeps them beside the ring. The two gates and their wiring raise the wiring of n4 from 0.90 to
1.21 fF besides their gate load, and the ramp widths were centred again for it. The disable bench then stopped within 0.98
periods with the shortest high pulse at 48.5% of the period (tt, extracted core), and
disable_fine within 0.82 periods.
