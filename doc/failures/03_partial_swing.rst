Partial swing of a dominant stage
=================================

A cut with a 15 fF ramp capacitor on n4 and fast remaining stages ran at
535 MHz, and n4 swung only from 0.37 to 0.76 V at tt, 1.2 V (schematic). The
frequency rose with the supply as in a basic ring.

Cause. A stage whose full ramp takes longer than the rest of the loop never
reaches the rails. Its delay is then set by the other stages and no longer
carries the supply slope of a full-swing ramp.

Fix. Each integrator ramp is kept below about 60% of a half period, so that n2
and n4 reach at least 83% of the supply at every corner.
