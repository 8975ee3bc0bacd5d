* core: the drawn core alone at its default trim code, n1 loaded by the first buffer stage
.include ../cells/brc_core.sp
.include surround.inc

vdd1 vdd 0 {vdd}
vhub vhub 0 {vdd}
von on 0 1
xib vhub ibx on bench_ibias
vib ibx ibias 0
venb enb_in 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
xen en enb_in vhub 0 sg13g2_inv_1

* default code 2
xt0 t0 vhub 0 sg13g2_tielo
xt1 t1 vhub 0 sg13g2_tiehi
xt2 t2 vhub 0 sg13g2_tielo
xt3 t3 vhub 0 sg13g2_tielo

xcore vdd 0 en ibias t0 t1 t2 t3 n1 brc_core

* first stage of brc_buffer as the load, with the second stage's gates on b1
xln b1 n1 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlp b1 n1 vdd vdd sg13_lv_pmos w=0.70u l=0.18u ng=1
xln2 b2 b1 0 0 sg13_lv_nmos w=0.90u l=0.13u ng=1
xlp2 b2 b1 vdd vdd sg13_lv_pmos w=2.20u l=0.18u ng=2

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(n1) v(en) i(vdd1) i(vib)
tran 20p 115n
wrdata wave.txt v(n1) v(en) i(vdd1) i(vib)
.endc
.end
