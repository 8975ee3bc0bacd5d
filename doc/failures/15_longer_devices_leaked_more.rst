Longer devices leaked more
==========================

Three changes aimed at the power-down current of the reworked bias went the wrong way at
ff, 85 C, 1.32 V (powerdown bench, schematic):

.. list-table::
   :header-rows: 1

   * - Change
     - Power-down current (nA)
   * - vbn park follower XBNU from 0.13 to 2 um
     - 110.5 to 133.0
   * - dac cascode switch XCS from 0.13 to 0.18 um
     - 97.5 to 102.0
   * - starving devices of S3 at 0.5 and 0.25 um in place of 2 and 1 um
     - lower gate leakage, but the worst supply deviation went from 3.70 to 6.30%

Cause: the reverse short-channel effect of sg13_lv. A 0.13 um device has the highest
threshold of the range, so a longer follower parked vbn higher, and a longer switch leaked
more. A short starving device of S3 had a higher threshold too, so its current limit fell
and S3 turned from a comparator into a slow starved stage. Fixes that worked: two stacked
0.13 um followers for the vbn park, XCS at 0.13 um and 4 um wide, a pull-up on the gate of
the vcn mirror and a switch in its branch (122 to 97.5 nA), and the nmos starving device of
S3 at 1 um with more width (a third of the gate area of 2 um units). These belong to the
reworked bias, which is not in the product yet (failure note 13).
