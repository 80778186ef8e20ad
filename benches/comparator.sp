teaflash comparator decision time for 1 mV

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/comparator.spice
.include ../build/netlist/bubble_and3.spice

.param vdd=1.8
.param vcm=1.35
.param vstep=1m
.param period=5n

* feed the supplies
vdvdd dvdd 0 {vdd}
vvss vss 0 0

* drive the clock and its complement for the correction load through 50 Ohm
vclk clk_source 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
rclk clk_source clk 50
vclkc clkc_source 0 pulse({vdd} 0 {period/2} 100p 100p {period/2-100p} {period})
rclkc clkc_source clk_correct 50

* alternate the input by 1 mV each cycle while the clock is low
vdiff diff 0 pwl(0 {vstep/2} 5.5n {vstep/2} 5.6n {-vstep/2} 10.5n {-vstep/2} 10.6n {vstep/2}
+ 15.5n {vstep/2} 15.6n {-vstep/2})
einp inp_source 0 vol='vcm + v(diff)'
einn inn_source 0 vol='vcm - v(diff)'
rinp inp_source inp 50
rinn inn_source inn 50

xdut dvdd vss clk inp inn t tb comparator

* load t with two correction cells and tb with one
xbelow dvdd vss clk_correct t dvdd dvdd onehot_below bubble_and3
xhere dvdd vss clk_correct dvdd t dvdd onehot_here bubble_and3
xabove dvdd vss clk_correct dvdd dvdd tb onehot_above bubble_and3

* add 100 um of wire at 0.1 fF/um to each output
cwire_t t 0 10f
cwire_tb tb 0 10f

.options num_threads=1
.save v(clk) v(t) v(tb)
.tran 5p 20n

* time both outputs after the third edge (+1 mV) and the fourth (-1 mV)
.meas tran up_t trig v(clk) val='vdd/2' td=12n rise=1 targ v(t) val='vdd/2' td=12n rise=1
.meas tran up_tb trig v(clk) val='vdd/2' td=12n rise=1 targ v(tb) val='vdd/2' td=12n fall=1
.meas tran down_t trig v(clk) val='vdd/2' td=17n rise=1 targ v(t) val='vdd/2' td=17n fall=1
.meas tran down_tb trig v(clk) val='vdd/2' td=17n rise=1 targ v(tb) val='vdd/2' td=17n rise=1
.meas tran decision_ns param='max(max(up_t, up_tb), max(down_t, down_tb))*1e9'


.end
