Larger vbn MIM raised the lock-up current
=========================================

The third attempt on the droop row raised the MIM from vbn to vss from 150 to 385 fF
(XCN 16 um by 16 um, the largest that the bias rows hold beside the 600 fF of XCP; 17 um
and more overlap the vbp MIM). It is held in commit 78ca5ba. On the extracted core it
lowered the droop to 2.09% at tt and 2.62% at ss_cold, against 2.59% and 2.75% with the
150 fF MIM, kept the supply deviation within 3.41% (ss_cold) and start-up within 32.6 ns
(ss_cold), but the lock-up current at ff_hot rose from 97.3 to 101.2 nA, over the 100 nA
row (``signoff sim`` of the supply, startup and lockup benches).

Cause: in power-down vbn is pulled up to its park level by two stacked subthreshold
followers, whose current falls as vbn nears that level. Late in the settling the current
that charges the line is about C n kT/q over the time since en fell, whatever the width of
the followers, so it grows with the capacitance on the line. The lock-up row takes the
supply current 4 us after the blocks park, where that charge current is still a few nA.
The 600 fF MIM on vbp had already raised the lock-up current from 92.0 to 97.3 nA in the
same way.

Fix: XCN is back at 150 fF. A larger bias capacitance needs a park that drives the line
to its level with a real current, which would bring back the gate leakage that the
followers were chosen to avoid.
