Bias rework: trim steps and start-up
====================================

Four steps of the reworked bias of failure note 13 failed on the schematic before they
were mended. None of them is in the product.

.. list-table::
   :header-rows: 1

   * - What failed
     - Cause
     - Fix
   * - A two-sided trim law with N = 44 and M = 59 gave steps of 2.8 to 3.2% (3.20% at
       ff_cold and ff_hot), over the 3% limit.
     - The starved share came out near 0.75 to 0.8, against the 0.6 the law was chosen
       for, and the frequency step is about the share times the current step of 4%.
     - N = 58 and M = 73, a current step near 3%, gave 2.1 to 2.4%.
   * - A vbn branch of 10 pmos units left vbn 40 ns late after enable at ss_hot, code 0.
     - A few uA had to pull vbn down from its park level near vdd.
     - 20 units, later the 21 units of the starving pmos.
   * - Start-up at ff_hot took 25.5 to 34.1 ns (36 ns aim).
     - The 0.3 um switch that closes the vbp diode let vbp lag dp by 0.7 V for the first
       ns, so the vbn mirror overdrove vbn, and a 150 fF aid capacitor left on vbn then
       slowed its settling through the vbn diode to about 10 ns a time constant.
     - The diode switch at 1.5 um and no aid capacitor on vbn: 20.7 to 24.8 ns.
   * - A chain of three diodes for the vbn park level left vbn at 20 mV 4 us after a supply
       ramp at ss_cold, so n4 was no longer held low and the lock-up case drew 3.1 uA.
     - At ss, 0 C three thresholds use up the whole 1.08 V supply.
     - Two stacked 0.13 um devices park vbn at 0.45 V at ss_cold and 0.78 V at ff_hot.
