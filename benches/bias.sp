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

* a short transient stands in for the operating point, and the post reads its last row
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
