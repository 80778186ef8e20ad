teaflash comparator decision time for 1 mV

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/comparator_bank.spice

.param vdd=1.8
.param vcm=1.35
.param vstep=1m
.param period=5n
.param hold=50m

* feed the supplies
vdvdd dvdd 0 {vdd}
vvss vss 0 0

* drive the bank's clock through 50 Ohm
vclk clk_source 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
rclk clk_source clk 50

* alternate column 16's input by 1 mV each cycle while the clock is low
vdiff diff 0 pwl(0 {vstep/2} 5.5n {vstep/2} 5.6n {-vstep/2} 10.5n {-vstep/2} 10.6n {vstep/2}
+ 15.5n {vstep/2} 15.6n {-vstep/2})
einp inp_source 0 vol='vcm + v(diff)'
einn inn_source 0 vol='vcm - v(diff)'
rinp inp_source inp16 50
rinn inn_source inn16 50

* hold columns 1 to 15 above their thresholds and 17 to 31 below, through the frontend's output resistance
vabove above 0 {vcm + hold/2}
vbelow below 0 {vcm - hold/2}
rholdp1 above inp1 4k
rholdn1 below inn1 4k
rholdp2 above inp2 4k
rholdn2 below inn2 4k
rholdp3 above inp3 4k
rholdn3 below inn3 4k
rholdp4 above inp4 4k
rholdn4 below inn4 4k
rholdp5 above inp5 4k
rholdn5 below inn5 4k
rholdp6 above inp6 4k
rholdn6 below inn6 4k
rholdp7 above inp7 4k
rholdn7 below inn7 4k
rholdp8 above inp8 4k
rholdn8 below inn8 4k
rholdp9 above inp9 4k
rholdn9 below inn9 4k
rholdp10 above inp10 4k
rholdn10 below inn10 4k
rholdp11 above inp11 4k
rholdn11 below inn11 4k
rholdp12 above inp12 4k
rholdn12 below inn12 4k
rholdp13 above inp13 4k
rholdn13 below inn13 4k
rholdp14 above inp14 4k
rholdn14 below inn14 4k
rholdp15 above inp15 4k
rholdn15 below inn15 4k
rholdp17 below inp17 4k
rholdn17 above inn17 4k
rholdp18 below inp18 4k
rholdn18 above inn18 4k
rholdp19 below inp19 4k
rholdn19 above inn19 4k
rholdp20 below inp20 4k
rholdn20 above inn20 4k
rholdp21 below inp21 4k
rholdn21 above inn21 4k
rholdp22 below inp22 4k
rholdn22 above inn22 4k
rholdp23 below inp23 4k
rholdn23 above inn23 4k
rholdp24 below inp24 4k
rholdn24 above inn24 4k
rholdp25 below inp25 4k
rholdn25 above inn25 4k
rholdp26 below inp26 4k
rholdn26 above inn26 4k
rholdp27 below inp27 4k
rholdn27 above inn27 4k
rholdp28 below inp28 4k
rholdn28 above inn28 4k
rholdp29 below inp29 4k
rholdn29 above inn29 4k
rholdp30 below inp30 4k
rholdn30 above inn30 4k
rholdp31 below inp31 4k
rholdn31 above inn31 4k

xbank dvdd vss clk
+ inp1 inp2 inp3 inp4 inp5 inp6 inp7 inp8 inp9 inp10 inp11 inp12 inp13 inp14 inp15 inp16 inp17 inp18 inp19 inp20 inp21 inp22 inp23 inp24 inp25 inp26 inp27 inp28 inp29 inp30 inp31
+ inn1 inn2 inn3 inn4 inn5 inn6 inn7 inn8 inn9 inn10 inn11 inn12 inn13 inn14 inn15 inn16 inn17 inn18 inn19 inn20 inn21 inn22 inn23 inn24 inn25 inn26 inn27 inn28 inn29 inn30 inn31
+ onehot1 onehot2 onehot3 onehot4 onehot5 onehot6 onehot7 onehot8 onehot9 onehot10 onehot11 onehot12 onehot13 onehot14 onehot15 onehot16 onehot17 onehot18 onehot19 onehot20 onehot21 onehot22 onehot23 onehot24 onehot25 onehot26 onehot27 onehot28 onehot29 onehot30 onehot31
+ clk_encode comparator_bank

.options num_threads=1
.save v(clk) v(xbank.clk_sample) v(xbank.t16) v(xbank.tb16)
.tran 5p 20n

* time both outputs from the comparators' clock after the third edge (+1 mV) and the fourth (-1 mV)
.meas tran up_t trig v(xbank.clk_sample) val='vdd/2' td=12n rise=1 targ v(xbank.t16) val='vdd/2' td=12n rise=1
.meas tran up_tb trig v(xbank.clk_sample) val='vdd/2' td=12n rise=1 targ v(xbank.tb16) val='vdd/2' td=12n fall=1
.meas tran down_t trig v(xbank.clk_sample) val='vdd/2' td=17n rise=1 targ v(xbank.t16) val='vdd/2' td=17n fall=1
.meas tran down_tb trig v(xbank.clk_sample) val='vdd/2' td=17n rise=1 targ v(xbank.tb16) val='vdd/2' td=17n rise=1
.meas tran decision_ns param='max(max(up_t, up_tb), max(down_t, down_tb))*1e9'

.end
