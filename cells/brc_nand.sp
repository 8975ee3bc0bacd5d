* brc_nand: ring stage S1, nand of n5 and enq

.subckt brc_nand vdd vss n5 enq n1
* n5 pull-down sits next to n1 so that the enq device only adds a fixed series drop
XMN5 n1 n5 nx vss sg13_lv_nmos w=0.55u l=0.80u ng=1  ; basic stage, 0.8 um like S5
XMNE nx enq vss vss sg13_lv_nmos w=1.00u l=0.13u ng=1 ; wide and short, static while running
XMP5 n1 n5 vdd vdd sg13_lv_pmos w=1.00u l=0.80u ng=1  ; rise matched to the fall into the S2 and buffer load
XMPE n1 enq vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 ; parks n1 high in power-down, speed not needed
.ends brc_nand
