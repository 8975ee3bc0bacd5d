Reach runs too short at the slow corner
=======================================

The first signoff run of the reach bench gave no value for 3 of its 10 mismatch samples
at ss_cold: "9 whole cycles in the window from 50.18 ns, need at least 10". Cause: the
bisection starts at code 0, which runs near 130 to 140 MHz at ss_cold on the extracted
core, and the 125 ns runs of the other command benches leave a 75 ns window, under ten
cycles at that frequency. Fix: the reach bench runs 160 ns (``REACH_NS``), so code 0
keeps at least ten cycles down to about 100 MHz. The measurement still fails on fewer
than ten cycles. The row then measured 10.7 to 14.2% in every sample, which is on the
open list with trim_error.
