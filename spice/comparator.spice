* teaflash comparator

.include ../build/netlist/strongarm.spice
.include ../build/netlist/sr_latch.spice

.subckt comparator dvdd vss clk inp inn t tb
xstrongarm dvdd vss clk inp inn set_n reset_n strongarm
xlatch dvdd vss set_n reset_n t tb sr_latch
.ends comparator
