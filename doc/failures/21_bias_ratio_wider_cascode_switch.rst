Bias ratio: a wider dac cascode switch
======================================

Two attempts were made at the ``bias_ratio`` row on the schematic bias cell after the bias
rework of "Bias input: headroom of the dac stack", which left it at 0.57% at ss_hot, code 15.
Both aimed at the cascode, which sits below its vdsat at ss, 85 C, 1.08 V. The first (a 64 um
cascode with its gate diode at 0.95 um, commit c56b829) met the row and is in the product.
The second is held in commit b94b672 and was taken out in the commit after it.

.. list-table::
   :header-rows: 1

   * - What failed
     - Cause
     - Fix
   * - The cascode switch XCS at 16 um in two fingers in place of 4 um, with the cascode at
       32 um as before. The ratio then moved by 0.25 to 0.47% over the five corners, worst
       0.47% at ss_hot, code 15 (bias bench, schematic bias cell), and start-up at ss_cold
       was 19.4 ns against 19.1 ns (startup bench, schematic core). Power-down at ff_hot
       rose from 81.7 to 104.7 nA (powerdown bench, schematic core), over the 100 nA row.
     - In power-down vbp is parked near vss, so the vbp diode holds dp near vdd, and XCS
       is the off device that takes the supply. Its leakage grows with its width, about
       2 nA for each um at ff_hot by the two runs.
     - Not adopted. The switch stays at 4 um, and the wider cascode of the first attempt
       is kept. It adds 0.1 nA at ff_hot on the schematic core.
