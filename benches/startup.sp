* startup: settle time from enable at trim codes 0 and 15
.include ../cells/brc_top.sp
.include surround.inc

vhub vhub 0 {vdd}
von on 0 1
venb enb_in 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)

* code 0
vdd0 vdd0 0 {vdd}
xib0 vhub ibx0 on bench_ibias
vib0 ibx0 ibias0 0
xen0 en0 enb_in vhub 0 sg13g2_inv_1
xz0 z0 vhub 0 sg13g2_tielo
xd0 vdd0 0 en0 ibias0 z0 z0 z0 z0 clk0 brc_top
cl0 clk0 0 50f

* code 15
vdd15 vdd15 0 {vdd}
xib15 vhub ibx15 on bench_ibias
vib15 ibx15 ibias15 0
xen15 en15 enb_in vhub 0 sg13g2_inv_1
xo15 o15 vhub 0 sg13g2_tiehi
xd15 vdd15 0 en15 ibias15 o15 o15 o15 o15 clk15 brc_top
cl15 clk15 0 50f

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(clk0) v(en0) v(clk15) v(en15) v(ibias0) v(xd0.xcore.vbp) v(xd0.xcore.vbn)
tran 20p 125n
wrdata wave.txt v(clk0) v(en0) v(clk15) v(en15) v(ibias0) v(xd0.xcore.vbp) v(xd0.xcore.vbn)
.endc
.end
