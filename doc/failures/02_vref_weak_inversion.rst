Reference diode in weak inversion
=================================

With 0.3 um by 2 um units and a 12 um reference diode, vref settled at 0.315 V
at tt (schematic, whole oscillator), below the threshold. Units in weak
inversion have a gm/ID near 25, so the same area gives about three times the
current mismatch.

Cause. The unit current of 0.25 uA was far below the current density of a
0.3 um by 2 um device at a moderate overdrive.

Fix. Units of 0.15 um by 2.5 um at 0.63 uA, a gm/ID near 8, and a reference
diode of 16 unit fingers. vref is 0.43 V at tt and 0.51 V at ss, 0 C.
