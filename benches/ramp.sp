teaflash full-scale ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/teaflash.spice

.param lowpower=0 fclk_mhz=200
.param conversions=70 skip=4
.param start={(skip+0.5)*tclk} stop={(skip+conversions-0.5)*tclk}

.include converter_harness.spice

* Loosen the solver. At typical this deck gave the same codes as with reltol 1e-3 and a step of tclk/50.
.options reltol=2e-3
.tran {tclk/25} {tstop}

* slow ramp from below code 0 to above code 31
vinp vinp_source 0 pwl(0 0.895 {start} 0.895 {stop} 1.305)
vinn vinn_source 0 pwl(0 1.305 {start} 1.305 {stop} 0.895)

.control
run
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(clk) v(code0) v(code1) v(code2) v(code3) v(code4) v(vinp) v(vinn)
.endc
.end
