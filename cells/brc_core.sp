* brc_core: enable latch, bias and ring, the drawn core

.include brc_enable.sp
.include brc_bias.sp
.include brc_nand.sp
.include brc_ring.sp

.subckt brc_core vdd vss en ibias trim0 trim1 trim2 trim3 n1
XEN vdd vss en n1 n4 enq enqb qb brc_enable
XBIAS vdd vss ibias enq enqb trim0 trim1 trim2 trim3 vbp vbn brc_bias
XRING vdd vss enq enqb vbp vbn n1 n3 n4 n5 brc_ring
.ends brc_core
