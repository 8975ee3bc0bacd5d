Start-up after the rail comes up
================================

Every start-up run of the benches began at the dc operating point with en low, where the
bias lines already sat at the park levels that the block reaches only microseconds after
its rail comes up. A rail ramp from 0 V in 10 ns with no operating point (``rampup``
bench, extracted core, commit a76b34f) showed two faults:

.. list-table::
   :header-rows: 1

   * - Case
     - Figure on the landed core
   * - en rises 1 us after the ramp
     - 53.2 ns at ss_cold and 40.7 ns at ss_hot (limit 40 ns); n4 at 60.3% and n5 at 0.24%
       of the supply just before en at ss_cold
   * - en high through the ramp
     - no settled clock within the 150 ns of the run at tt, ss_cold and ss_hot, 66.7 ns at
       ff_cold and 59.0 ns at ff_hot

Cause. The park followers (XBPD for vbp, XBNU with XBND for vbn) are in subthreshold near
their levels and take more than 10 us at ss_cold. The ramp lifts vbp toward vdd on its
600 fF MIM and holds vbn at vss on its own. With vbn near vss the starving nmos of S4 is off,
n4 is left undriven and n5 low, so at enable n1 waits until vbn has come up. With en high
through the ramp the followers never act. vbp then stays near vdd, where the cascode gate
branch XCM, the dac cascode and the dac are all off: the cascode gate loop has a second
stable state, which only leakage leaves.

Runs that were not adopted, each on the extracted netlist with only the bias lines edited
(``tran`` steps of up to 0.5 ns, code 0, so the figures are a guide only):

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - vbn joined to vbp in power-down, no start-up
     - park pattern met, but 54.7 ns at ss_cold with en 1 us after the ramp: vcn parks at
       0.06 V and charges 250 fF of cascode gate from XCM, which a vbp park of 0.52 V leaves
       nearly off
   * - start-up sensed on vcn (vcn low while enabled pulls vbp down)
     - 20 to 37 ns at the slow corners, but a coupled vcn of 0.2 to 0.34 V after the ramp
       held the sense device on at ff, and in operation it left the kick half on at ff_cold
       (49.3 ns)
   * - the kick pulling vbp down through a pmos follower, which stops one threshold above vss
     - 50 to 54 ns at ss with en high: at ss, 0 C and 1.08 V that threshold leaves XCM off
   * - a kick that also charges the ibias pin
     - 13 ns at ss_cold but 42 to 45 ns at ff_hot, where the pin overshoots

Fix. In power-down vbn and the cascode gate vcn are joined to vbp (XJN, XJC), which XBPD and
the cascode gate diode XCG pull down to a threshold above vss. The stacked vbn followers
are gone, and at enable the vbp diode, XCM and XPM all charge their lines from below. The
first drawing of this fix (commit f2fcbd8) left n4 to S4 alone, and the lock case of the
lockup bench drew 1674.4 nA at ss_cold in the clean-clone CI run: the kick had taken the
joined lines to 0.12 V before the latch reset, where the starving nmos of S4 no longer pulls
n4 down, and n4 drifted through mid-supply into S5. XN4P (0.3 um by 1 um, gate on enqb) now
pulls s4 to vss in power-down, so S4's switch holds n4 low whatever the level of vbn, and
the lock case draws 0.35 nA there. A start-up for the cascode gate
loop senses vbp with XSS against the weak load XSL. While vbp sits near vdd with the block
enabled, kick pulls vbp down (XKP), joins vbn to it (XJK) and lifts vcn through a follower
(XKC), and it lets go once XSS carries more than XSL. The last rampup figure, with en high
through the ramp at ff_hot, is set by the hub reference, which settles about 30 ns after
the ramp (failure note "Compact start-up column").
