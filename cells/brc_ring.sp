* brc_ring: combined ring, nand S1, starved S2 to S4, basic inverter S5

.subckt brc_ring vdd vss enq enqb vbp vbn n1 n3 n4 n5
XS1 vdd vss n5 enq n1 brc_nand

* S2 ramps n2 up on its starving pmos and resets it to vss at once, so the ramp always starts from the rail
XP2S p2 vbp vdd vdd sg13_lv_pmos w=1.35u l=1.00u ng=1 ; 1.35 units of the vbp diode, centres the trim window
XP2W n2 n1 p2 vdd sg13_lv_pmos w=0.60u l=0.13u ng=1  ; driven by the fast n1 edge, so small is enough
XN2W n2 n1 vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1  ; unstarved reset

* S3 current-limited on both edges, the comparator for the n2 ramp
* 0.5 um switches keep vt low, so S3 stays fast at ss, 0 C, 1.08 V
XP3S p3 vbp vdd vdd sg13_lv_pmos w=14.0u l=1.00u ng=4 ; 14 units, 11 times the ramp current, only a limit
XP3W n3 n2 p3 vdd sg13_lv_pmos w=1.36u l=0.50u ng=1  ; with XN3W, sets the S3 threshold near vdd/2 and the n2 load
XN3W n3 n2 s3 vss sg13_lv_nmos w=1.08u l=0.50u ng=1
XN3S s3 vbn vss vss sg13_lv_nmos w=14.0u l=2.00u ng=4 ; 14 units

* S4 ramps n4 down on its starving nmos and resets it to vdd at once
XP4W n4 n3 vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1  ; unstarved reset
XN4W n4 n3 s4 vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XN4S s4 vbn vss vss sg13_lv_nmos w=1.72u l=2.00u ng=1 ; wider than XP2S so that both ramps take the same time
XN4P s4 enqb vss vss sg13_lv_nmos w=0.30u l=1.00u ng=1 ; parks n4 low through XN4W, which the low vbn park does not at ss, 0 C; 1 um leaves room for its gate contact

* S5 basic
XN5 n5 n4 vss vss sg13_lv_nmos w=0.50u l=0.80u ng=1   ; 0.8 um sets the basic share that balances the supply slope
XP5 n5 n4 vdd vdd sg13_lv_pmos w=1.25u l=0.80u ng=1
.ends brc_ring
