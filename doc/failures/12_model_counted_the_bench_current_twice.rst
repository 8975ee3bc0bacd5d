Model counted the bench current twice
=====================================

The first fit of the Verilog-A model gave a ripple figure of 1.08% at ss_cold and 1.03%
at ss_hot (`signoff sim` of the model bench at the five corners, extracted core), over the
1% limit, while the same ripple on the transistors gave 0.86% at ss_cold (`make ripple`).

Cause: the bench mirror that feeds ibias sits on the same rail as the block, and its
current moves with the rail through the mirror's output resistance (0.15% for 20 mV at
ss_cold). The supply law was fitted to the transistor frequencies, which already hold that
movement, and the model then took it a second time through its ibias port, where the same
mirror current reached the frequency law. The model's supply slope was about 11% too steep.

Fix: the model bench measures the bench current of each supply run, and the supply law is
fitted to the frequencies with the ibias part of the law divided out. The model then meets
the transistors at the three fitted supplies with the mirror current moving as it does
there. After the fix the model gave 0.90% at ss_cold and 0.57% at tt, beside 0.86% and
0.54% on the transistors, and its error at 1.14 and 1.26 V fell from 0.72% to 0.10% at
ss_cold.
