teaflash midscale step
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/teaflash.spice

.param lowpower=0 fclk_mhz=200
.param conversions=12 skip=4
.param change={(skip+conversions/2-0.25)*tclk}

.include converter_harness.spice

* Loosen the solver. At typical this deck gave the same codes as with reltol 1e-3 and a step of tclk/50.
.options reltol=2e-3
.tran {tclk/25} {tstop}

* half an LSB below threshold 16, then half an LSB above
* The step lands a quarter period after a sampling edge, so that the next sample sees a settled input.
vinp vinp_source 0 pwl(0 1.09375 {change} 1.09375 {change+100p} 1.10625)
vinn vinn_source 0 pwl(0 1.10625 {change} 1.10625 {change+100p} 1.09375)

.control
run
set wr_singlescale
set wr_vecnames
wrdata midscale.txt v(clk) v(code0) v(code1) v(code2) v(code3) v(code4) v(vinp) v(vinn)
.endc
.end
