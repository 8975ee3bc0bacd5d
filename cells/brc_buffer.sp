* brc_buffer: squaring buffer from n1 to clk, taper of three

.subckt brc_buffer vdd vss n1 clk
XN1 b1 n1 vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ; first stage small, about 1 fF on n1
XP1 b1 n1 vdd vdd sg13_lv_pmos w=0.70u l=0.18u ng=1 ; pmos at 0.18 um leak a third of those at 0.13 um
XN2 b2 b1 vss vss sg13_lv_nmos w=0.90u l=0.13u ng=1
XP2 b2 b1 vdd vdd sg13_lv_pmos w=2.20u l=0.18u ng=2
XN3 clk b2 vss vss sg13_lv_nmos w=2.70u l=0.13u ng=3 ; drives 50 fF with edges near 60 ps
XP3 clk b2 vdd vdd sg13_lv_pmos w=6.60u l=0.18u ng=6
.ends brc_buffer
