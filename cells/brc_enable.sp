* brc_enable: enable latch, set by en at once, reset only inside the n1 high and n4 high window

.subckt brc_enable vdd vss en n1 n4 enq enqb qb
XNEB enb en vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XPEB enb en vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1

* reset window, x low while en is low, n1 high and n4 high
* n4 stays high from the rise of n1 until the S4 ramp ends, which opens the window early in the clk low phase
* the ring-node devices sit at the two ends of the stack, so that each joins the latch by a node of its own
XNX3 x n4 xb vss sg13_lv_nmos w=0.60u l=0.13u ng=1 ; x carries 18 fF of wiring to the latch, so the stack is wide
XNX1 xb enb xa vss sg13_lv_nmos w=1.00u l=0.13u ng=1
XNX2 xa n1 vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
XPX1 x enb vdd vdd sg13_lv_pmos w=0.22u l=0.13u ng=1
XPX2 x n1 vdd vdd sg13_lv_pmos w=0.22u l=0.13u ng=1
XPX3 x n4 vdd vdd sg13_lv_pmos w=0.22u l=0.13u ng=1

* forced reset
* d rises slowly once en is low, so a ring that stalled with n1 low after the hub removed ibias is still parked,
* 27 ns after en falls at ff, 0 C and 66 ns at ss, 85 C, well after the reset window of a running ring
XND d en vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1   ; clears d at once when en rises
XPW d en vdd vdd sg13_lv_pmos w=0.30u l=8.00u ng=1   ; weak, needs no ibias; a pmos, since an nmos gate at vdd leaks
XCD d vss cap_cmim w=6.0u l=6.0u                      ; 54 fF, sets the delay with XPW
XNDB db d vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XPDB db d vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1

* latch, qb = not(en or q and x and db)
XNS qb en vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XNH1 qb enq ha vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XNH2 ha x hb vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XNH3 hb db vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XPS pa en vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XPH1 qb enq pa vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XPH2 qb x pa vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XPH3 qb db pa vdd sg13_lv_pmos w=0.45u l=0.13u ng=1

* outputs
XNQ enq qb vss vss sg13_lv_nmos w=0.50u l=0.13u ng=1
XPQ enq qb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XNQB enqb enq vss vss sg13_lv_nmos w=0.50u l=0.13u ng=1
XPQB enqb enq vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
.ends brc_enable
