* brc_bias: reference diode, 4-bit binary dac, vbp and vbn diodes, start-up aid, power-down switches

.subckt brc_bias vdd vss ibias enq enqb trim0 trim1 trim2 trim3 vbp vbn vref
* ibias switch
* a plain nmos switch cannot pass 10 uA at ss, 1.08 V, 0 C with vcn near 0.7 V, so a transmission gate is used
XSIN ibias enq vcn vss sg13_lv_nmos w=3.00u l=0.13u ng=1 ; wide, so the hub source keeps 20 mV more compliance
XSIP ibias enqb vcn vdd sg13_lv_pmos w=6.00u l=0.13u ng=2

* cascode bias
* ibias lifts vcn 0.15 V above vref, which holds the dac drains near vref whatever the supply
XRC vcn vref vss rhigh w=0.5e-6 l=5.1e-6              ; 15 kohm, 0.15 V at 10 uA

* reference diode
XREF vref vref vss vss sg13_lv_nmos w=2.25u l=2.50u ng=15 ; 15 unit fingers, outside the unit array, so a unit carries 10 uA / 15
XRPD vref enqb vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1  ; holds vref low in power-down

* start-up aid
* the aid cap sits at vdd in power-down and is shared onto vref at enable
XAP aid enq vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XAN aid enq vref vss sg13_lv_nmos w=0.50u l=0.13u ng=1
XAPP aid enqb vref vdd sg13_lv_pmos w=0.50u l=0.18u ng=1
XCA aid vss cap_cmim w=5.8u l=5.8u                       ; 50 fF, lands below the lowest final vref

* dac cascode
* without it the unit drains follow vbp, and the dac current at one code was 27% apart between ss, 1.08 V and ff, 1.32 V
XCS dp enq dc vss sg13_lv_nmos w=6.00u l=0.13u ng=2    ; off in power-down, its 0.13 um cuts the cascode leakage, wide for 20 mV at 37 uA
XCAS dc vcn ds vss sg13_lv_nmos w=10.0u l=0.50u ng=4   ; wide, near weak inversion so that ds stays near 0.2 V at ff, 85 C

* dac units, each leg behind its own switch
* unit 0.15u/2.5u at 0.63 uA, gm/id near 8, 0.4 um2 for about 5% sigma
XU0 l0 vref vss vss sg13_lv_nmos w=5.40u l=2.50u ng=36  ; base leg, 36 units
XW0 ds enq l0 vss sg13_lv_nmos w=3.00u l=0.13u ng=1    ; wide, the base leg keeps its drain voltage at ss, 1.08 V
XU1 l1 vref vss vss sg13_lv_nmos w=0.15u l=2.50u ng=1   ; 1 unit
XW1 ds trim0 l1 vss sg13_lv_nmos w=0.50u l=0.13u ng=1
XU2 l2 vref vss vss sg13_lv_nmos w=0.30u l=2.50u ng=2   ; 2 units
XW2 ds trim1 l2 vss sg13_lv_nmos w=0.50u l=0.13u ng=1
XU3 l3 vref vss vss sg13_lv_nmos w=0.60u l=2.50u ng=4   ; 4 units
XW3 ds trim2 l3 vss sg13_lv_nmos w=0.50u l=0.13u ng=1
XU4 l4 vref vss vss sg13_lv_nmos w=1.20u l=2.50u ng=8   ; 8 units
XW4 ds trim3 l4 vss sg13_lv_nmos w=0.50u l=0.13u ng=1

* vbp diode
XPD dp vbp vdd vdd sg13_lv_pmos w=8.00u l=1.00u ng=8   ; 8 pmos units of 1u/1u, carries the dac current
XTPN dp enq vbp vss sg13_lv_nmos w=0.30u l=0.13u ng=1  ; closes the diode while enabled
XTPP dp enqb vbp vdd sg13_lv_pmos w=0.30u l=0.18u ng=1
* vbp parks one threshold above vss in power-down, so the starving pmos stay on with less gate leakage
XBPD vss enq vbp vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XCP vbp vdd cap_cmim w=10.0u l=10.0u                    ; 150 fF, to vdd so that vbp follows supply steps

* vbn mirror and diode
XPM pm vbp vdd vdd sg13_lv_pmos w=4.00u l=1.00u ng=4    ; 4 pmos units, half the dac current
XPMS dn enqb pm vdd sg13_lv_pmos w=1.00u l=0.18u ng=1   ; opens the branch in power-down, 0.18 um for a tenth of the off current
XND dn vbn vss vss sg13_lv_nmos w=4.00u l=2.00u ng=4    ; 4 nmos units of 1u/2u
XTNN dn enq vbn vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XTNP dn enqb vbn vdd sg13_lv_pmos w=0.30u l=0.18u ng=1
* vbn parks one threshold below vdd in power-down: the starving nmos stay on, and their 30 um2 of gate
* leak 5 nA/um2 at 1.32 V, 85 C, ff with the gates at vdd
XBNU vdd enqb vbn vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XCN vbn vss cap_cmim w=10.0u l=10.0u                    ; 150 fF, to vss so that vbn stays put on supply steps
.ends brc_bias
