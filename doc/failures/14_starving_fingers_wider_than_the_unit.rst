Starving fingers wider than the diode unit
==========================================

With the vbp diode built from pmos units of 0.15 um by 1 um, the starving pmos of S2 and S4
were first drawn as two fingers of 1.5 um, while the vbn mirror XPM kept the 0.15 um unit.
On the schematic the duty cycle then moved from 47.9% at ss_cold to 59.6% at ff_cold and
56.4% at ff_hot. Cause: the narrow-width effect of a 0.15 um finger differs by corner, so
the pmos starving current (wide fingers) and the nmos starving current (mirrored through the
narrow units of XPM) no longer matched, and each starved stage got unequal rise and fall
ramps. Fix: XPM takes the same fingers as the starving pmos, so both carry the same width
error, and the duty cycle stayed within 47.5 to 48.2% at every corner. S3 keeps wide fingers,
because its starving devices only set a current limit.
