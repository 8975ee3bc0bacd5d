* testbench surroundings of brc_top

* hub reference current into ibias
* wide-swing cascoded pmos mirror, 10 uA while the node on is at 1 V and none at 0 V
* output resistance 4.4 Mohm at 0.5 V (tt, 27 C, 1.2 V), 3.1 Mohm (ss, 0 C, 1.08 V), 5.9 Mohm (ff, 85 C, 1.32 V)
* the current is 1% low at 0.7 V at ss, 0 C, 1.08 V, where the cascode starts to leave saturation
.subckt bench_ibias vhub out on
GREF g 0 on 0 10u
GCAS vcas 0 on 0 2u
XM1 x1 g vhub vhub sg13_lv_pmos w=4.0u l=1.0u ng=2
XM3 g vcas x1 vhub sg13_lv_pmos w=4.0u l=1.0u ng=2
XM2 x2 g vhub vhub sg13_lv_pmos w=4.0u l=1.0u ng=2
XM4 out vcas x2 vhub sg13_lv_pmos w=4.0u l=1.0u ng=2
XMB vcas vcas vhub vhub sg13_lv_pmos w=0.5u l=2.0u ng=1
* keeps the gates defined once the reference is off
RLG g vhub 100meg
RLC vcas vhub 100meg
.ends bench_ibias
