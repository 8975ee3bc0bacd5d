Power-down current from gate leakage
====================================

The first power-down run at ff, 85 C, 1.32 V drew 267 nA against 100 nA (schematic,
``powerdown`` bench). Splitting the supplies gave 231 nA in brc_core and 29 nA in
brc_buffer.

Cause. Two effects of the sg13_lv devices at ff, 85 C that the leakage budget of the
architecture (babyringclock architecture, section Budgets) did not
hold. First, an nmos gate at 1.32 V leaks about 4.8 nA/um2 (0.96 nA/um2 at 0.99 V),
and vbn was pulled to vdd in power-down across 30 um2 of starving and diode gates,
about 140 nA. Second, the nmos off current rises with length because of the lower
threshold of long devices (1.9 nA/um at 0.13 um, 13 nA/um at 0.5 um), so the 10 um
dac cascode leaked some tens of nA, while short pmos leak more than long ones
(4.3 nA/um at 0.13 um, 1.3 at 0.18 um).

Fix. vbn parks one threshold below vdd through an nmos follower, and vbp one
threshold above vss through a pmos follower, so the starving devices still drive
every node. The forced-reset delay in brc_enable uses a weak pmos instead of an nmos
whose gate sat at vdd. A 0.13 um switch (XCS) in series with the dac cascode opens in
power-down. The buffer pmos and some bias switches moved to 0.18 um. The block now
draws about 92 nA at ff, 85 C, 1.32 V.
