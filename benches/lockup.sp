* lockup: power-down is reached after a supply ramp with en low, from a latch that powered up set, and after ibias is removed before en
* uic: the ramp starts from a dead supply, whose operating point does not converge at ss, 0 C
* the 300 ns ramp and the 0.5 ns print step: with 100 ns and 1 ns, ngspice stopped on a timestep too small at ff, 0 C
* steps of up to 2 ns once the blocks are parked gave the same currents at ff_cold and ff_hot in two thirds of the time
.include ../cells/brc_top.sp
.include surround.inc

vhub vhub 0 {vdd}

* supply ramp with en low and no reference
vdd_ramp vdd_ramp 0 pwl(0 0 300n {vdd})
vbench_ramp vbench_ramp 0 pwl(0 0 300n {vdd})
voff off 0 0
xib_ramp vhub ibx_ramp off bench_ibias
vib_ramp ibx_ramp ibias_ramp 0
xen_ramp en_ramp vbench_ramp vbench_ramp 0 sg13g2_inv_1
xz_ramp z_ramp vbench_ramp 0 sg13g2_tielo
xo_ramp o_ramp vbench_ramp 0 sg13g2_tiehi
xd_ramp vdd_ramp 0 en_ramp ibias_ramp o_ramp o_ramp o_ramp z_ramp clk_ramp brc_top
cl_ramp clk_ramp 0 50f

* powered up into the locked state: latch set, n5 high, n1 low, no reference, en low
vdd_lock vdd_lock 0 {vdd}
xib_lock vhub ibx_lock off bench_ibias
vib_lock ibx_lock ibias_lock 0
xen_lock en_lock vhub vhub 0 sg13g2_inv_1
xz_lock z_lock vhub 0 sg13g2_tielo
xo_lock o_lock vhub 0 sg13g2_tiehi
xd_lock vdd_lock 0 en_lock ibias_lock o_lock o_lock o_lock z_lock clk_lock brc_top
cl_lock clk_lock 0 50f
* a logic high of 1 V holds at every corner supply
.ic v(xd_lock.xcore.qb)=0 v(xd_lock.xcore.enq)=1 v(xd_lock.n1)=0 v(xd_lock.xcore.n5)=1

* running clock, reference removed at 60 ns, en falls at 80 ns
vdd_late vdd_late 0 {vdd}
von_late on_late 0 pwl(0 1 60n 1 60.1n 0)
xib_late vhub ibx_late on_late bench_ibias
vib_late ibx_late ibias_late 0
venb_late enb_late 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 80n 0 80.1n {vdd})
xen_late en_late enb_late vhub 0 sg13g2_inv_1
xz_late z_late vhub 0 sg13g2_tielo
xo_late o_late vhub 0 sg13g2_tiehi
xd_late vdd_late 0 en_late ibias_late o_late o_late o_late z_late clk_late brc_top
cl_late clk_late 0 50f

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(clk_ramp) v(clk_lock) v(clk_late) i(vdd_ramp) i(vib_ramp) i(vdd_lock) i(vib_lock) i(vdd_late) i(vib_late)
tran 0.5n 4u 0 2n uic
wrdata wave.txt v(clk_ramp) v(clk_lock) v(clk_late) i(vdd_ramp) i(vib_ramp) i(vdd_lock) i(vib_lock) i(vdd_late) i(vib_late)
.endc
.end
