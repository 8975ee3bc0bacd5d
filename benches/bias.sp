* bias: ibias pin voltage and dac current over the supply, on the schematic bias cell
* typed out by benches/bias_deck.py, which is edited in its place
* this runs the schematic of cells/brc_bias.sp at every corner, also where the core is extracted, because the
* extracted core holds the bias flat and has no cell to instantiate alone
* one cell, hub source and pair of tie cells for each supply and end code; replica starving units on vbp and vbn
.include ../cells/brc_bias.sp
.include surround.inc

* 1.08 V, code 0
vdd108_0 vdd108_0 0 1.08
von108_0 on108_0 0 1
xib108_0 vdd108_0 ibx108_0 on108_0 bench_ibias
vib108_0 ibx108_0 ibias108_0 0
xhi108_0 hi108_0 vdd108_0 0 sg13g2_tiehi
xlo108_0 lo108_0 vdd108_0 0 sg13g2_tielo
xb108_0 vdd108_0 0 ibias108_0 hi108_0 lo108_0 lo108_0 lo108_0 lo108_0 lo108_0 vbp108_0 vbn108_0 brc_bias
xsp108_0 dsp108_0 vbp108_0 vdd108_0 vdd108_0 sg13_lv_pmos w=1u l=1u ng=1
vsp108_0 dsp108_0 0 0.54
xsn108_0 dsn108_0 vbn108_0 0 0 sg13_lv_nmos w=1u l=2u ng=1
vsn108_0 dsn108_0 0 0.54
.nodeset v(ibias108_0)=0.40 v(xb108_0.aid)=0.40 v(vbp108_0)=0.49 v(xb108_0.dp)=0.49 v(xb108_0.dc)=0.45 v(xb108_0.cm)=0.75 v(xb108_0.vcn)=0.58 v(xb108_0.ds)=0.24 v(xb108_0.l1)=0.00 v(xb108_0.l2)=0.00 v(xb108_0.l3)=0.00 v(xb108_0.l4)=0.00 v(xb108_0.pm)=0.71 v(vbn108_0)=0.41 v(xb108_0.dn)=0.41 v(xb108_0.bn)=0.40 v(xib108_0.g)=0.46 v(xib108_0.vcas)=0.33 v(xib108_0.x1)=0.94 v(xib108_0.x2)=0.94

* 1.08 V, code 15
vdd108_15 vdd108_15 0 1.08
von108_15 on108_15 0 1
xib108_15 vdd108_15 ibx108_15 on108_15 bench_ibias
vib108_15 ibx108_15 ibias108_15 0
xhi108_15 hi108_15 vdd108_15 0 sg13g2_tiehi
xlo108_15 lo108_15 vdd108_15 0 sg13g2_tielo
xb108_15 vdd108_15 0 ibias108_15 hi108_15 lo108_15 hi108_15 hi108_15 hi108_15 hi108_15 vbp108_15 vbn108_15 brc_bias
xsp108_15 dsp108_15 vbp108_15 vdd108_15 vdd108_15 sg13_lv_pmos w=1u l=1u ng=1
vsp108_15 dsp108_15 0 0.54
xsn108_15 dsn108_15 vbn108_15 0 0 sg13_lv_nmos w=1u l=2u ng=1
vsn108_15 dsn108_15 0 0.54
.nodeset v(ibias108_15)=0.40 v(xb108_15.aid)=0.40 v(vbp108_15)=0.44 v(xb108_15.dp)=0.44 v(xb108_15.dc)=0.40 v(xb108_15.cm)=0.79 v(xb108_15.vcn)=0.63 v(xb108_15.ds)=0.27 v(xb108_15.l1)=0.27 v(xb108_15.l2)=0.27 v(xb108_15.l3)=0.27 v(xb108_15.l4)=0.27 v(xb108_15.pm)=0.75 v(vbn108_15)=0.45 v(xb108_15.dn)=0.45 v(xb108_15.bn)=0.45 v(xib108_15.g)=0.46 v(xib108_15.vcas)=0.33 v(xib108_15.x1)=0.94 v(xib108_15.x2)=0.94

* 1.20 V, code 0
vdd120_0 vdd120_0 0 1.20
von120_0 on120_0 0 1
xib120_0 vdd120_0 ibx120_0 on120_0 bench_ibias
vib120_0 ibx120_0 ibias120_0 0
xhi120_0 hi120_0 vdd120_0 0 sg13g2_tiehi
xlo120_0 lo120_0 vdd120_0 0 sg13g2_tielo
xb120_0 vdd120_0 0 ibias120_0 hi120_0 lo120_0 lo120_0 lo120_0 lo120_0 lo120_0 vbp120_0 vbn120_0 brc_bias
xsp120_0 dsp120_0 vbp120_0 vdd120_0 vdd120_0 sg13_lv_pmos w=1u l=1u ng=1
vsp120_0 dsp120_0 0 0.60
xsn120_0 dsn120_0 vbn120_0 0 0 sg13_lv_nmos w=1u l=2u ng=1
vsn120_0 dsn120_0 0 0.60
.nodeset v(ibias120_0)=0.40 v(xb120_0.aid)=0.40 v(vbp120_0)=0.61 v(xb120_0.dp)=0.61 v(xb120_0.dc)=0.57 v(xb120_0.cm)=0.75 v(xb120_0.vcn)=0.58 v(xb120_0.ds)=0.24 v(xb120_0.l1)=0.00 v(xb120_0.l2)=0.00 v(xb120_0.l3)=0.00 v(xb120_0.l4)=0.00 v(xb120_0.pm)=0.71 v(vbn120_0)=0.41 v(xb120_0.dn)=0.41 v(xb120_0.bn)=0.40 v(xib120_0.g)=0.58 v(xib120_0.vcas)=0.45 v(xib120_0.x1)=1.06 v(xib120_0.x2)=1.06

* 1.20 V, code 15
vdd120_15 vdd120_15 0 1.20
von120_15 on120_15 0 1
xib120_15 vdd120_15 ibx120_15 on120_15 bench_ibias
vib120_15 ibx120_15 ibias120_15 0
xhi120_15 hi120_15 vdd120_15 0 sg13g2_tiehi
xlo120_15 lo120_15 vdd120_15 0 sg13g2_tielo
xb120_15 vdd120_15 0 ibias120_15 hi120_15 lo120_15 hi120_15 hi120_15 hi120_15 hi120_15 vbp120_15 vbn120_15 brc_bias
xsp120_15 dsp120_15 vbp120_15 vdd120_15 vdd120_15 sg13_lv_pmos w=1u l=1u ng=1
vsp120_15 dsp120_15 0 0.60
xsn120_15 dsn120_15 vbn120_15 0 0 sg13_lv_nmos w=1u l=2u ng=1
vsn120_15 dsn120_15 0 0.60
.nodeset v(ibias120_15)=0.40 v(xb120_15.aid)=0.40 v(vbp120_15)=0.56 v(xb120_15.dp)=0.56 v(xb120_15.dc)=0.52 v(xb120_15.cm)=0.79 v(xb120_15.vcn)=0.63 v(xb120_15.ds)=0.27 v(xb120_15.l1)=0.27 v(xb120_15.l2)=0.27 v(xb120_15.l3)=0.27 v(xb120_15.l4)=0.27 v(xb120_15.pm)=0.75 v(vbn120_15)=0.45 v(xb120_15.dn)=0.45 v(xb120_15.bn)=0.45 v(xib120_15.g)=0.58 v(xib120_15.vcas)=0.45 v(xib120_15.x1)=1.06 v(xib120_15.x2)=1.06

* 1.32 V, code 0
vdd132_0 vdd132_0 0 1.32
von132_0 on132_0 0 1
xib132_0 vdd132_0 ibx132_0 on132_0 bench_ibias
vib132_0 ibx132_0 ibias132_0 0
xhi132_0 hi132_0 vdd132_0 0 sg13g2_tiehi
xlo132_0 lo132_0 vdd132_0 0 sg13g2_tielo
xb132_0 vdd132_0 0 ibias132_0 hi132_0 lo132_0 lo132_0 lo132_0 lo132_0 lo132_0 vbp132_0 vbn132_0 brc_bias
xsp132_0 dsp132_0 vbp132_0 vdd132_0 vdd132_0 sg13_lv_pmos w=1u l=1u ng=1
vsp132_0 dsp132_0 0 0.66
xsn132_0 dsn132_0 vbn132_0 0 0 sg13_lv_nmos w=1u l=2u ng=1
vsn132_0 dsn132_0 0 0.66
.nodeset v(ibias132_0)=0.40 v(xb132_0.aid)=0.40 v(vbp132_0)=0.73 v(xb132_0.dp)=0.73 v(xb132_0.dc)=0.69 v(xb132_0.cm)=0.75 v(xb132_0.vcn)=0.58 v(xb132_0.ds)=0.24 v(xb132_0.l1)=0.00 v(xb132_0.l2)=0.00 v(xb132_0.l3)=0.00 v(xb132_0.l4)=0.00 v(xb132_0.pm)=0.71 v(vbn132_0)=0.41 v(xb132_0.dn)=0.41 v(xb132_0.bn)=0.40 v(xib132_0.g)=0.70 v(xib132_0.vcas)=0.57 v(xib132_0.x1)=1.18 v(xib132_0.x2)=1.18

* 1.32 V, code 15
vdd132_15 vdd132_15 0 1.32
von132_15 on132_15 0 1
xib132_15 vdd132_15 ibx132_15 on132_15 bench_ibias
vib132_15 ibx132_15 ibias132_15 0
xhi132_15 hi132_15 vdd132_15 0 sg13g2_tiehi
xlo132_15 lo132_15 vdd132_15 0 sg13g2_tielo
xb132_15 vdd132_15 0 ibias132_15 hi132_15 lo132_15 hi132_15 hi132_15 hi132_15 hi132_15 vbp132_15 vbn132_15 brc_bias
xsp132_15 dsp132_15 vbp132_15 vdd132_15 vdd132_15 sg13_lv_pmos w=1u l=1u ng=1
vsp132_15 dsp132_15 0 0.66
xsn132_15 dsn132_15 vbn132_15 0 0 sg13_lv_nmos w=1u l=2u ng=1
vsn132_15 dsn132_15 0 0.66
.nodeset v(ibias132_15)=0.40 v(xb132_15.aid)=0.40 v(vbp132_15)=0.68 v(xb132_15.dp)=0.68 v(xb132_15.dc)=0.64 v(xb132_15.cm)=0.79 v(xb132_15.vcn)=0.63 v(xb132_15.ds)=0.27 v(xb132_15.l1)=0.27 v(xb132_15.l2)=0.27 v(xb132_15.l3)=0.27 v(xb132_15.l4)=0.27 v(xb132_15.pm)=0.75 v(vbn132_15)=0.45 v(xb132_15.dn)=0.45 v(xb132_15.bn)=0.45 v(xib132_15.g)=0.70 v(xib132_15.vcas)=0.57 v(xib132_15.x1)=1.18 v(xib132_15.x2)=1.18

* the post reads the last row of a short transient from the operating point
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(ibias108_0) i(vib108_0) @n.xb108_0.xcs.nsg13_lv_nmos[ids] i(vsp108_0) i(vsn108_0) @n.xib108_0.xm4.nsg13_lv_pmos[vsat] @n.xb108_0.xcas.nsg13_lv_nmos[vsat] @n.xb108_0.xu0.nsg13_lv_nmos[vsat] @n.xb108_0.xu1.nsg13_lv_nmos[vsat] @n.xb108_0.xu2.nsg13_lv_nmos[vsat] @n.xb108_0.xu3.nsg13_lv_nmos[vsat] @n.xb108_0.xu4.nsg13_lv_nmos[vsat]
save v(ibias108_15) i(vib108_15) @n.xb108_15.xcs.nsg13_lv_nmos[ids] i(vsp108_15) i(vsn108_15) @n.xib108_15.xm4.nsg13_lv_pmos[vsat] @n.xb108_15.xcas.nsg13_lv_nmos[vsat] @n.xb108_15.xu0.nsg13_lv_nmos[vsat] @n.xb108_15.xu1.nsg13_lv_nmos[vsat] @n.xb108_15.xu2.nsg13_lv_nmos[vsat] @n.xb108_15.xu3.nsg13_lv_nmos[vsat] @n.xb108_15.xu4.nsg13_lv_nmos[vsat]
save v(ibias120_0) i(vib120_0) @n.xb120_0.xcs.nsg13_lv_nmos[ids] i(vsp120_0) i(vsn120_0) @n.xib120_0.xm4.nsg13_lv_pmos[vsat] @n.xb120_0.xcas.nsg13_lv_nmos[vsat] @n.xb120_0.xu0.nsg13_lv_nmos[vsat] @n.xb120_0.xu1.nsg13_lv_nmos[vsat] @n.xb120_0.xu2.nsg13_lv_nmos[vsat] @n.xb120_0.xu3.nsg13_lv_nmos[vsat] @n.xb120_0.xu4.nsg13_lv_nmos[vsat]
save v(ibias120_15) i(vib120_15) @n.xb120_15.xcs.nsg13_lv_nmos[ids] i(vsp120_15) i(vsn120_15) @n.xib120_15.xm4.nsg13_lv_pmos[vsat] @n.xb120_15.xcas.nsg13_lv_nmos[vsat] @n.xb120_15.xu0.nsg13_lv_nmos[vsat] @n.xb120_15.xu1.nsg13_lv_nmos[vsat] @n.xb120_15.xu2.nsg13_lv_nmos[vsat] @n.xb120_15.xu3.nsg13_lv_nmos[vsat] @n.xb120_15.xu4.nsg13_lv_nmos[vsat]
save v(ibias132_0) i(vib132_0) @n.xb132_0.xcs.nsg13_lv_nmos[ids] i(vsp132_0) i(vsn132_0) @n.xib132_0.xm4.nsg13_lv_pmos[vsat] @n.xb132_0.xcas.nsg13_lv_nmos[vsat] @n.xb132_0.xu0.nsg13_lv_nmos[vsat] @n.xb132_0.xu1.nsg13_lv_nmos[vsat] @n.xb132_0.xu2.nsg13_lv_nmos[vsat] @n.xb132_0.xu3.nsg13_lv_nmos[vsat] @n.xb132_0.xu4.nsg13_lv_nmos[vsat]
save v(ibias132_15) i(vib132_15) @n.xb132_15.xcs.nsg13_lv_nmos[ids] i(vsp132_15) i(vsn132_15) @n.xib132_15.xm4.nsg13_lv_pmos[vsat] @n.xb132_15.xcas.nsg13_lv_nmos[vsat] @n.xb132_15.xu0.nsg13_lv_nmos[vsat] @n.xb132_15.xu1.nsg13_lv_nmos[vsat] @n.xb132_15.xu2.nsg13_lv_nmos[vsat] @n.xb132_15.xu3.nsg13_lv_nmos[vsat] @n.xb132_15.xu4.nsg13_lv_nmos[vsat]
tran 1n 4n
wrdata bias.txt v(ibias108_0) i(vib108_0) @n.xb108_0.xcs.nsg13_lv_nmos[ids] i(vsp108_0) i(vsn108_0) @n.xib108_0.xm4.nsg13_lv_pmos[vsat] @n.xb108_0.xcas.nsg13_lv_nmos[vsat] @n.xb108_0.xu0.nsg13_lv_nmos[vsat] @n.xb108_0.xu1.nsg13_lv_nmos[vsat] @n.xb108_0.xu2.nsg13_lv_nmos[vsat] @n.xb108_0.xu3.nsg13_lv_nmos[vsat] @n.xb108_0.xu4.nsg13_lv_nmos[vsat] v(ibias108_15) i(vib108_15) @n.xb108_15.xcs.nsg13_lv_nmos[ids] i(vsp108_15) i(vsn108_15) @n.xib108_15.xm4.nsg13_lv_pmos[vsat] @n.xb108_15.xcas.nsg13_lv_nmos[vsat] @n.xb108_15.xu0.nsg13_lv_nmos[vsat] @n.xb108_15.xu1.nsg13_lv_nmos[vsat] @n.xb108_15.xu2.nsg13_lv_nmos[vsat] @n.xb108_15.xu3.nsg13_lv_nmos[vsat] @n.xb108_15.xu4.nsg13_lv_nmos[vsat] v(ibias120_0) i(vib120_0) @n.xb120_0.xcs.nsg13_lv_nmos[ids] i(vsp120_0) i(vsn120_0) @n.xib120_0.xm4.nsg13_lv_pmos[vsat] @n.xb120_0.xcas.nsg13_lv_nmos[vsat] @n.xb120_0.xu0.nsg13_lv_nmos[vsat] @n.xb120_0.xu1.nsg13_lv_nmos[vsat] @n.xb120_0.xu2.nsg13_lv_nmos[vsat] @n.xb120_0.xu3.nsg13_lv_nmos[vsat] @n.xb120_0.xu4.nsg13_lv_nmos[vsat] v(ibias120_15) i(vib120_15) @n.xb120_15.xcs.nsg13_lv_nmos[ids] i(vsp120_15) i(vsn120_15) @n.xib120_15.xm4.nsg13_lv_pmos[vsat] @n.xb120_15.xcas.nsg13_lv_nmos[vsat] @n.xb120_15.xu0.nsg13_lv_nmos[vsat] @n.xb120_15.xu1.nsg13_lv_nmos[vsat] @n.xb120_15.xu2.nsg13_lv_nmos[vsat] @n.xb120_15.xu3.nsg13_lv_nmos[vsat] @n.xb120_15.xu4.nsg13_lv_nmos[vsat] v(ibias132_0) i(vib132_0) @n.xb132_0.xcs.nsg13_lv_nmos[ids] i(vsp132_0) i(vsn132_0) @n.xib132_0.xm4.nsg13_lv_pmos[vsat] @n.xb132_0.xcas.nsg13_lv_nmos[vsat] @n.xb132_0.xu0.nsg13_lv_nmos[vsat] @n.xb132_0.xu1.nsg13_lv_nmos[vsat] @n.xb132_0.xu2.nsg13_lv_nmos[vsat] @n.xb132_0.xu3.nsg13_lv_nmos[vsat] @n.xb132_0.xu4.nsg13_lv_nmos[vsat] v(ibias132_15) i(vib132_15) @n.xb132_15.xcs.nsg13_lv_nmos[ids] i(vsp132_15) i(vsn132_15) @n.xib132_15.xm4.nsg13_lv_pmos[vsat] @n.xb132_15.xcas.nsg13_lv_nmos[vsat] @n.xb132_15.xu0.nsg13_lv_nmos[vsat] @n.xb132_15.xu1.nsg13_lv_nmos[vsat] @n.xb132_15.xu2.nsg13_lv_nmos[vsat] @n.xb132_15.xu3.nsg13_lv_nmos[vsat] @n.xb132_15.xu4.nsg13_lv_nmos[vsat]
.endc
.end
