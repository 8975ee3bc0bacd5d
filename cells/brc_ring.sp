* brc_ring: combined ring, nand S1, starved S2 to S4, basic inverter S5

.subckt brc_ring vdd vss enq vbp vbn n1 n3 n4 n5
XS1 vdd vss n5 enq n1 brc_nand

* S2 starved, ramps n2 into the mid-supply threshold of S3
XP2S p2 vbp vdd vdd sg13_lv_pmos w=2.00u l=1.00u ng=2 ; 2 pmos units, a quarter of the vbp diode
XP2W n2 n1 p2 vdd sg13_lv_pmos w=0.60u l=0.13u ng=1  ; driven by the fast n1 edge, so small is enough
XN2W n2 n1 s2 vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XN2S s2 vbn vss vss sg13_lv_nmos w=2.00u l=2.00u ng=2 ; 2 nmos units, half of the vbn diode

* S3 starved at 3.5 times the current and limited by its switches, the comparator for n2
* 0.5 um switches keep vt low, so S3 stays fast at ss, 0 C, 1.08 V
XP3S p3 vbp vdd vdd sg13_lv_pmos w=7.00u l=1.00u ng=7 ; 7 pmos units
XP3W n3 n2 p3 vdd sg13_lv_pmos w=1.36u l=0.50u ng=1  ; with XN3W, sets the S3 threshold near vdd/2 and the n2 load
XN3W n3 n2 s3 vss sg13_lv_nmos w=1.08u l=0.50u ng=1
XN3S s3 vbn vss vss sg13_lv_nmos w=7.00u l=2.00u ng=7 ; 7 nmos units

* S4 starved, ramps n4 into the mid-supply threshold of S5
XP4S p4 vbp vdd vdd sg13_lv_pmos w=2.00u l=1.00u ng=2 ; 2 pmos units
XP4W n4 n3 p4 vdd sg13_lv_pmos w=0.60u l=0.13u ng=1
XN4W n4 n3 s4 vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XN4S s4 vbn vss vss sg13_lv_nmos w=2.00u l=2.00u ng=2 ; 2 nmos units
XC4 n4 vss cap_cmim w=1.15u l=1.15u                   ; 2 fF ramp capacitor, the S5 gate adds about 3 fF

* S5 basic
XN5 n5 n4 vss vss sg13_lv_nmos w=0.50u l=0.40u ng=1   ; l=0.4 for a lower vt and less curvature at ss, 1.08 V
XP5 n5 n4 vdd vdd sg13_lv_pmos w=1.25u l=0.40u ng=1
.ends brc_ring
