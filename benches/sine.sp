teaflash sine record
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/teaflash.spice

.param lowpower=0 fclk_mhz=200
.param conversions=64 cycles=31 skip=4
.param amplitude={0.8*pwr(10,-0.5/20)/4}
.param fin={cycles/conversions*fclk_mhz*1e6}

.include converter_harness.spice
.tran {tclk/50} {tstop}
.csparam skip={skip} tclk={tclk} tstop={tstop} vdd={vdd}

* coherent sine near Nyquist at -0.5 dBFS
vinp vinp_source 0 sin(1.1 {amplitude} {fin} 0 0 0)
vinn vinn_source 0 sin(1.1 {-amplitude} {fin} 0 0 0)

.control
run

* write the record for the spectrum
let power = -(v(avdd)*i(vavdd) + v(dvdd)*i(vdvdd) + v(vref_top_source)*i(vtop))
set wr_singlescale
set wr_vecnames
wrdata sine.txt v(clk) v(code0) v(code1) v(code2) v(code3) v(code4) v(vinp) v(vinn) power

* split the power by supply over the judged conversions
let start = (skip + 3)*tclk
meas tran frontend_w avg i(vavdd) from=$&start to=$&tstop
meas tran digital_w avg i(vdvdd) from=$&start to=$&tstop
meas tran ladder_w avg i(vtop) from=$&start to=$&tstop
let power_frontend_mw = -1000*vdd*frontend_w
let power_digital_mw = -1000*vdd*digital_w
let power_ladder_mw = -1000*1.3375*ladder_w
print power_frontend_mw
print power_digital_mw
print power_ladder_mw

* report the ladder span at the pins
let span = v(vref_top) - v(vref_bot)
meas tran span_v avg span
let span_mv = span_v * 1000
print span_mv
.endc
.end
