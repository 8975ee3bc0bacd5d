Compact start-up column
=======================

The start-up devices of the bias (XSS, XSIP, XSL, XSIN, XKP, XKC) make a column of their
own in the bias stack, and the 10 um long load XSL widens the core from 67.5 um to 86.9 um.
Drawn as a last column of the enable stack instead, the core was 69.2 um by 138.3 um (a
fifth less area), DRC clean and LVS matched. It is held in commit 28ce8b8 and was taken
out in the next one.

On its extraction the ``rampup`` bench gave 40.55 ns at ff_hot with en high through the
ramp, over the 40 ns row, against 39.7 ns on the wider drawing (``signoff sim``, five
corners; every other rampup figure within 1.3 ns of the wider drawing). vbp carried
69.0 fF of wiring in place of 73.9 fF, and vbp and vcn ran the height of the bias stack to
reach the enable stack.

Cause. With en high the settle time at ff_hot is set by the hub reference, not by the
block. The hub mirror ramps with the rail, and its cascode gate settles from a 2 uA source
over about 30 ns, so it delivers up to 14.3 uA into ibias 15 ns after the end of the ramp
and 10.08 uA only from 40 ns on (extracted core, ff_hot, code 0, run outside signoff). The
clock follows its reference, and the period dips 6.6% below its final value 30 ns after the
ramp. Any drawing that moves the bias by a little moves this figure across the row.
Joining the ibias pin to vbn during the kick, with or without the vcn follower, left the
figure at 40.4 to 40.8 ns.

Fix. The start-up column stays in the bias stack. The figure of the adopted drawing is
within 0.3 ns of the row, a margin that the hub's own settling leaves.
