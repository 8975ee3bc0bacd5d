Short starving nmos of S3 on vbn
================================

XN3S, the starving nmos of S3, puts 276 fF of gate on vbn, half of the line, although it only
limits the current of S3 to about ten times the ramp current. Attempt 2 on the droop row kept
its W/L (14 units) at a seventh of the gate area, 5.2 um by 0.75 um in two fingers, on top of
the 600 fF MIM of attempt 1. The attempt is held in commit 8300754 ("Droop attempt 2").

.. list-table::
   :header-rows: 1

   * - What failed
     - Cause
     - Fix
   * - On the extracted core the droop figure rose from 2.14 to 2.89% at tt and from 2.26 to
       2.59% at ss_cold (supply bench), and the worst of four step phases at tt from 2.70 to
       2.89%. The supply deviation at tt moved from 1.72 to 1.93%, and ss_cold trimmed to
       code 4 in place of 3.
     - vbn follows the error of vbp through the mirror XPM. With less capacitance it likely
       follows it sooner, so the starving nmos and pmos err in the same cycles instead of vbn
       spreading its part over the next ones. The moved supply curve is likely the lower
       output resistance of the shorter device. Neither was traced further.
     - Not adopted. XN3S stays 14 um by 2 um. The vbn line is not shortened until the error of
       vbp is removed at its source.
