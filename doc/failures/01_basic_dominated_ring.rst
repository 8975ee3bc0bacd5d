Basic-dominated ring from the first sizing
==========================================

The first cut used long-channel basic stages (0.8 um) and starved stages whose
starving devices carried about 5 uA each. At tt, code 4, the whole oscillator
ran at 229, 248 and 260 MHz at 1.08, 1.2 and 1.32 V (schematic), so the
frequency rose 13% over the supply range.

Cause. A starved stage that drives another starved stage hands over when the
next switch reaches its threshold, a fixed voltage from a rail, so its delay
hardly depends on the supply. Stage-by-stage timing showed S2 and S3 flat and
only the basic stages moving. The supply-proportional delay that the combined
ring relies on only appears where a starved ramp runs into a threshold that
follows vdd/2.

Fix. S2 and S4 became slow integrators with a small starving current and a
ramp capacitor, each driving a stage whose threshold sits near mid-supply (S3
and S5). S3 runs at three times the current and is limited by its switches, so
it acts as the mid-supply comparator for S2.
