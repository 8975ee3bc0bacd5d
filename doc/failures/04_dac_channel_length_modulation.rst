DAC current following the supply
================================

Without a cascode the dac current at code 0 was 27% higher at ff, 85 C, 1.32 V
than at ss, 0 C, 1.08 V (schematic, starving currents 7.1 and 5.6 uA taken from
the device currents at mid-swing of n2). The corners spread by 34% at one code,
more than the 29% that the trim covers.

Cause. The unit drains sit at vbp, which follows vdd one for one, and the
sg13_lv nmos has a gds/ID near 0.17 per volt even at 2 um.

Fix. One nmos cascode (XCAS) between the unit switches and the vbp diode, its
gate at vcn, 0.15 V above vref. ibias itself lifts vcn through a 15 kohm rhigh
resistor (XRC), so no extra bias branch is needed.
