* brc_top: core and buffer, what every testbench instantiates

.subckt brc_top vdd vss en ibias trim0 trim1 trim2 trim3 clk
XCORE vdd vss en ibias trim0 trim1 trim2 trim3 n1 brc_core
XBUF vdd vss n1 clk brc_buffer
* estimated wire load, clk route
CWCLK clk vss 5f
.ends brc_top
