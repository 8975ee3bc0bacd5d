Leakage fixes that moved the ring
=================================

Two of the first attempts to cut the power-down current broke running figures
and were taken back (schematic, whole oscillator).

The dac cascode XCAS was narrowed from 10 um to 4 um. At ff, 85 C, 1.32 V its
source ds fell to 0.14 V, the units left saturation, and the dac gave 22 uA at
code 9 instead of about 26 uA. The frequency at code 4 dropped from 198 to
184 MHz. Cause: a narrower cascode needs more gate-source voltage from a gate
that ibias lifts only 0.15 V above vref. Fix: XCAS stays 10 um wide, and a
0.13 um switch (XCS) in series on its drain side cuts its power-down leakage
instead.

The S3 starving nmos was shortened from 7/2 um to 3.5/1 um to quarter its gate
area. The supply deviation at ff, 85 C grew from 4.3% to 5.5% at 1.32 V, and the
frequency at tt, code 6 fell from 198.6 to 195.6 MHz. Cause: the 1 um device
has more channel-length modulation, so S3 no longer behaved the same way across
the supply. Fix: S3 keeps 7/2 um, and the gate leakage is cut by parking vbn one
threshold below vdd instead.
