Wiring load moved the supply balance
====================================

The schematic carried an estimated 1.5 fF on each ring node. Magic's extraction of the
first drawn core gave 5.4 fF on n1, 3.9 fF on n2, 4.5 fF on n3, 4.8 fF on n4 and 3.2 fF
on n5. With the estimate removed and the sizes of the schematic unchanged, the extracted
core ran at 188.3 MHz at tt, code 7, against 200.5 MHz on the schematic, and the supply
curve at code 7 went from flat to rising (runs of the extracted netlist at 1.08, 1.2 and
1.32 V):

.. list-table::
   :header-rows: 1

   * - Corner
     - 1.08 V
     - 1.32 V
   * - tt
     - -4.5%
     - +3.1%
   * - ss_hot
     - -7.4%
     - +3.6%
   * - ss_cold
     - -7.3%
     - +4.2%
   * - ff_hot
     - -2.6%
     - +2.1%

Cause: most of the added charge sits on n1, n3 and n5, the outputs of the nand, the
switch-limited S3 and the inverter S5, whose delay falls as the supply rises. At ss,
1.08 V the bias also lost current: the ibias pin sat at 0.75 to 0.80 V, where the hub
source's cascode leaves saturation, and the dac cascode XCAS had only 0.09 V across it
(ibias reached the reference 3% short, and the dac 5% short, of its value at 1.2 V).

Fix, in part: the dac cascode switch XCS (2 to 6 um), the base-leg switch XW0 (1 to
3 um) and the ibias transmission gate (3 times wider) give the stack 40 mV and the hub
source 50 mV more headroom, which gained 1 to 1.5% at ss, 1.08 V. The ring rebalancing
that was tried after it is in the next note. The supply deviation on the extracted core
is still above the specification at the slow corners (see signoff/pending and the
sizing note).
