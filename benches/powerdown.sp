* powerdown: supply current with en low and the hub reference off
.include ../cells/brc_top.sp
.include surround.inc

vdd1 vdd 0 {vdd}
vhub vhub 0 {vdd}
von on 0 0
xib vhub ibx on bench_ibias
vib ibx ibias 0
venb enb_in 0 {vdd}
xen en enb_in vhub 0 sg13g2_inv_1

* default code 2
xt0 t0 vhub 0 sg13g2_tielo
xt1 t1 vhub 0 sg13g2_tiehi
xt2 t2 vhub 0 sg13g2_tielo
xt3 t3 vhub 0 sg13g2_tielo

xdut vdd 0 en ibias t0 t1 t2 t3 clk brc_top
cl clk 0 50f

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(clk) i(vdd1) i(vib)
tran 1n 1u
wrdata wave.txt v(clk) i(vdd1) i(vib)
.endc
.end
