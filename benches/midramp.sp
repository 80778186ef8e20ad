teaflash midscale ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/teaflash.spice

.param lowpower=0 fclk_mhz=200
.param conversions=32 skip=4
.param start={(skip+0.5)*tclk} stop={(skip+conversions-0.5)*tclk}

.include converter_harness.spice
.tran {tclk/50} {tstop}

* one LSB across threshold 16
vinp vinp_source 0 pwl(0 1.09375 {start} 1.09375 {stop} 1.10625)
vinn vinn_source 0 pwl(0 1.10625 {start} 1.10625 {stop} 1.09375)

.control
run
set wr_singlescale
set wr_vecnames
wrdata midramp.txt v(clk) v(code0) v(code1) v(code2) v(code3) v(code4) v(vinp) v(vinn)
.endc
.end
