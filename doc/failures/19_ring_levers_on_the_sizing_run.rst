Ring levers on the sizing run
=============================

The ring was rebalanced on the sizing run (``make sizing``: the core cells with
``pre_layout=0`` on every MOS instance and the wiring table of the compact drawing of failure
note 13, 1.0 to 1.8 fF a ring node). The cells of each variant below were copies outside the
repository, run with ``python3 -m brc.sizing --cells``. Four levers failed before the ring of
the sizing note was chosen.

.. list-table::
   :header-rows: 1

   * - What failed
     - Cause
     - Fix
   * - The landed ring, starved on both edges, ran at 247.7 MHz at tt, code 12, and at
       ff_cold, code 0, 1.32 V, n2 stopped at 1.042 V, 21% below vdd (21.7% at ff_hot),
       before the ring was slowed to 200 MHz at all.
     - A ramp starved on both edges has to finish its swing within the half period. The
       fast corners trim to their lowest current, where the ramps take the largest share.
     - S2 is starved on its rising edge only and S4 on its falling edge only. Each ramp is
       reset to its rail at once by an unstarved switch, so it always starts from the rail
       and needs to reach only the threshold of the next stage.
   * - S3 skewed towards a threshold near vdd minus a pmos threshold (pull-up switch 3 um,
       pull-down 0.5 um), so that the n2 ramp would follow the process as the basic stages
       do. At code 12 the deviation at 1.08 V stayed 5.4 points apart between ss_cold and
       ff_cold, and the ring fell to 151 MHz at tt with the duty at 67%.
     - The current limit of S3 and not its switches sets where n3 turns, so the skew moved
       the delay but not its spread between corners.
     - Not adopted. S3 keeps switches that set its threshold near mid-supply.
   * - MIM ramp capacitors of 3.2 um a side on n2 and n4, with twice the starving current,
       in place of the gate load alone. The difference of the supply slope between
       ss_cold and ff_cold stayed at 8.2 points against 8.5, and the two corners moved
       apart at the same code (1.19 against 1.02 in frequency).
     - The MIM follows the capacitor corner, which widens the spread between the slow and
       the fast corners, while the slope difference comes from the basic stages.
     - Not adopted. The ramps are loaded by the gates of S3 and S5 and their wiring only.
   * - More starving current with the same basic stages, to move the balance towards the
       basic stages, moved the trimmed code by three to four and the worst deviation by 0.13 point.
     - At the trimmed code the period is 5 ns at every corner, so the starved share is set
       by the basic delay alone; the starving current only picks the code.
     - The balance is set by the length of S1 and S5, and the starving width then centres
       the trim window.
