* brc_bias: reference diode on the ibias pin, 4-bit binary dac, vbp and vbn diodes, start-up aid, power-down switches

.subckt brc_bias vdd vss ibias enq enqb trim0 trim1 trim2 trim3 vbp vbn
* reference diode
* ibias lands on the diode with no switch or resistor in between, so the pin stays near 0.47 V at ss, 1.08 V
* and the hub source keeps its compliance; the hub switches its current off in power-down
XREF ibias ibias vss vss sg13_lv_nmos w=4.50u l=2.50u ng=15 ; 15 unit fingers, outside the unit array, so a unit carries 10 uA / 15
XRPD ibias enqb vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1  ; holds the pin low in power-down

* start-up aid
* the aid cap sits at vdd in power-down and is shared onto the pin at enable
XAP aid enq vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XAN aid enq ibias vss sg13_lv_nmos w=0.50u l=0.13u ng=1
XAPP aid enqb ibias vdd sg13_lv_pmos w=0.50u l=0.18u ng=1
XCA aid vss cap_cmim w=7.5u l=9.0u                       ; 100 fF, lands below the lowest final pin voltage (0.33 V, ff, 85 C)

* cascode gate
* one vbp unit into a diode, so vcn follows the dac current and is up within a few ns of enable (vbp starts
* from its power-down park near vss); the switch opens the branch in power-down
XCM cm vbp vdd vdd sg13_lv_pmos w=1.00u l=1.00u ng=1    ; an eighth of the dac current
XCW vcn enqb cm vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XCG vcn vcn vss vss sg13_lv_nmos w=0.30u l=0.95u ng=1   ; puts ds at 0.23 to 0.26 V at tt, just above the unit vdsat

* dac cascode
* the unit drains sit below vbp and would follow vdd without it
XCS dp enq dc vss sg13_lv_nmos w=4.00u l=0.13u ng=1    ; off in power-down, 0.13 um for the least leakage
* at ss, 85 C, 1.08 V the stack leaves the cascode below its vdsat (0.14 V), and ds follows dc there by
* 0.17 of its change at 32 um, 0.14 at 64 um
XCAS dc vcn ds vss sg13_lv_nmos w=64.0u l=0.50u ng=8

* dac units, the binary legs behind their switches
* unit 0.3u/2.5u at 0.67 uA: 0.15 um units needed 0.29 V across them at ss, 85 C, more than the stack has
XU0 ds ibias vss vss sg13_lv_nmos w=10.8u l=2.50u ng=36 ; base leg, 36 units, on whenever the cascode is
XU1 l1 ibias vss vss sg13_lv_nmos w=0.30u l=2.50u ng=1  ; 1 unit
XW1 ds trim0 l1 vss sg13_lv_nmos w=1.00u l=0.13u ng=1
XU2 l2 ibias vss vss sg13_lv_nmos w=0.60u l=2.50u ng=2  ; 2 units
XW2 ds trim1 l2 vss sg13_lv_nmos w=1.00u l=0.13u ng=1
XU3 l3 ibias vss vss sg13_lv_nmos w=1.20u l=2.50u ng=4  ; 4 units
XW3 ds trim2 l3 vss sg13_lv_nmos w=1.00u l=0.13u ng=1
XU4 l4 ibias vss vss sg13_lv_nmos w=2.40u l=2.50u ng=8  ; 8 units
XW4 ds trim3 l4 vss sg13_lv_nmos w=1.00u l=0.13u ng=1   ; 1 um, a few mV at 5 uA

* vbp diode
XPD dp vbp vdd vdd sg13_lv_pmos w=8.00u l=1.00u ng=8   ; 8 pmos units of 1u/1u, carries the dac current
XTPN dp enq vbp vss sg13_lv_nmos w=1.50u l=0.13u ng=1  ; closes the diode while enabled, wide so vbp keeps up with dp at enable
XTPP dp enqb vbp vdd sg13_lv_pmos w=0.30u l=0.18u ng=1
* vbp parks one threshold above vss in power-down, so the starving pmos stay on with less gate leakage
XBPD vss enq vbp vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XCP vbp vdd cap_cmim w=20.0u l=20.0u                    ; 600 fF, to vdd so that vbp follows supply steps

* vbn mirror and diode
XPM pm vbp vdd vdd sg13_lv_pmos w=4.00u l=1.00u ng=4    ; 4 pmos units, half the dac current
XPMS dn enqb pm vdd sg13_lv_pmos w=1.00u l=0.18u ng=1   ; opens the branch in power-down, 0.18 um for a tenth of the off current
XND dn vbn vss vss sg13_lv_nmos w=4.00u l=2.00u ng=4    ; 4 nmos units of 1u/2u
XTNN dn enq vbn vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XTNP dn enqb vbn vdd sg13_lv_pmos w=0.30u l=0.18u ng=1
XCN vbn vss cap_cmim w=10.0u l=10.0u                    ; 150 fF, to vss so that vbn stays put on supply steps

* power-down park
* vbn and vcn are joined to vbp, which XBPD and the diode XCG pull down to a threshold above vss within a
* microsecond of the rail coming up: n4 stays held low by S4, and at enable XCM, XPM and the vbp diode all
* charge their lines from below
XJN vbp enqb vbn vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XJC vcn enqb vbn vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XJK vbp kick vbn vss sg13_lv_nmos w=0.30u l=0.13u ng=1   ; shares the kick with vbn, which a ramp leaves at vss

* start-up of the cascode gate loop
* vbp near vdd leaves XCM, the cascode and the dac all off, a stable state that a rail ramp with en high
* leaves behind. XSS senses vbp against the weak load XSL; while it is off, kick pulls vbp down and vcn up
XSS live vbp vdd vdd sg13_lv_pmos w=2.00u l=1.00u ng=1   ; twice XCM, so the kick lets go once XCM carries a few uA
XSL live enq vss vss sg13_lv_nmos w=0.15u l=10.0u ng=1   ; 2.3 uA at tt and 3.5 uA at ff, 0 C while running, open in power-down
XSIP kick live vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
XSIN kick live vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XKP vbp kick vss vss sg13_lv_nmos w=2.00u l=0.13u ng=1   ; takes the 600 fF of vbp down in a few ns
XKC enq kick vcn vss sg13_lv_nmos w=0.30u l=0.13u ng=1   ; follower, so vcn stops a threshold below kick
.ends brc_bias
