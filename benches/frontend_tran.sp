teaflash frontend dynamic threshold error
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/ladder.spice
.include ../spice/frontend.spice
.include ../spice/comparator.spice
.include ../build/netlist/clock_driver.spice
.include ../spice/correction.spice

.param vdd=1.8 lowpower=0
.param fclk_mhz={200 - 150*lowpower}
.param conversions=35 cycles=17 skip=2
.param tclk={1e-6/fclk_mhz}
.param amplitude={0.8*pwr(10,-0.5/20)/2}
.param fin={cycles/conversions*fclk_mhz*1e6}

* The ladder, frontend, clock driver and comparators as they sit in the converter, with the correction
* cells as the comparators' load and the converter's estimated wiring. The encoder is left out.
.subckt frontend_path avdd dvdd vss vinp vinn vref_top vref_bot clk lowpower
xladder vref_top vref_bot r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31 r32 r33 r34 r35 r36 r37 vss ladder
xfrontend avdd vss lowpower vinp vinn vref_bot r2 r4 r6 r8 r10 r12 r14 r16 r18 r20 r22 r24 r26 r28 r30 r32 r34 r36 vref_top r19 tail_gate tail_gate
+ outp1 outp2 outp3 outp4 outp5 outp6 outp7 outp8 outp9 outp10 outp11 outp12 outp13 outp14 outp15 outp16 outp17 outp18 outp19 outp20 outp21 outp22 outp23 outp24 outp25 outp26 outp27 outp28 outp29 outp30 outp31
+ outn1 outn2 outn3 outn4 outn5 outn6 outn7 outn8 outn9 outn10 outn11 outn12 outn13 outn14 outn15 outn16 outn17 outn18 outn19 outn20 outn21 outn22 outn23 outn24 outn25 outn26 outn27 outn28 outn29 outn30 outn31 frontend
xclock dvdd vss clk clk_sample clk_correct clk_encode clock_driver
xcomparator1 dvdd vss clk_sample outp1 outn1 t1 tb1 comparator
xcomparator2 dvdd vss clk_sample outp2 outn2 t2 tb2 comparator
xcomparator3 dvdd vss clk_sample outp3 outn3 t3 tb3 comparator
xcomparator4 dvdd vss clk_sample outp4 outn4 t4 tb4 comparator
xcomparator5 dvdd vss clk_sample outp5 outn5 t5 tb5 comparator
xcomparator6 dvdd vss clk_sample outp6 outn6 t6 tb6 comparator
xcomparator7 dvdd vss clk_sample outp7 outn7 t7 tb7 comparator
xcomparator8 dvdd vss clk_sample outp8 outn8 t8 tb8 comparator
xcomparator9 dvdd vss clk_sample outp9 outn9 t9 tb9 comparator
xcomparator10 dvdd vss clk_sample outp10 outn10 t10 tb10 comparator
xcomparator11 dvdd vss clk_sample outp11 outn11 t11 tb11 comparator
xcomparator12 dvdd vss clk_sample outp12 outn12 t12 tb12 comparator
xcomparator13 dvdd vss clk_sample outp13 outn13 t13 tb13 comparator
xcomparator14 dvdd vss clk_sample outp14 outn14 t14 tb14 comparator
xcomparator15 dvdd vss clk_sample outp15 outn15 t15 tb15 comparator
xcomparator16 dvdd vss clk_sample outp16 outn16 t16 tb16 comparator
xcomparator17 dvdd vss clk_sample outp17 outn17 t17 tb17 comparator
xcomparator18 dvdd vss clk_sample outp18 outn18 t18 tb18 comparator
xcomparator19 dvdd vss clk_sample outp19 outn19 t19 tb19 comparator
xcomparator20 dvdd vss clk_sample outp20 outn20 t20 tb20 comparator
xcomparator21 dvdd vss clk_sample outp21 outn21 t21 tb21 comparator
xcomparator22 dvdd vss clk_sample outp22 outn22 t22 tb22 comparator
xcomparator23 dvdd vss clk_sample outp23 outn23 t23 tb23 comparator
xcomparator24 dvdd vss clk_sample outp24 outn24 t24 tb24 comparator
xcomparator25 dvdd vss clk_sample outp25 outn25 t25 tb25 comparator
xcomparator26 dvdd vss clk_sample outp26 outn26 t26 tb26 comparator
xcomparator27 dvdd vss clk_sample outp27 outn27 t27 tb27 comparator
xcomparator28 dvdd vss clk_sample outp28 outn28 t28 tb28 comparator
xcomparator29 dvdd vss clk_sample outp29 outn29 t29 tb29 comparator
xcomparator30 dvdd vss clk_sample outp30 outn30 t30 tb30 comparator
xcomparator31 dvdd vss clk_sample outp31 outn31 t31 tb31 comparator
xcorrection dvdd vss clk_correct t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31
+ onehot1 onehot2 onehot3 onehot4 onehot5 onehot6 onehot7 onehot8 onehot9 onehot10 onehot11 onehot12 onehot13 onehot14 onehot15 onehot16 onehot17 onehot18 onehot19 onehot20 onehot21 onehot22 onehot23 onehot24 onehot25 onehot26 onehot27 onehot28 onehot29 onehot30 onehot31 correction
.include ../spice/wire_loads.spice
.ends frontend_path

* supplies and ladder ends
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vtop vref_top_source 0 1.3375
rtop vref_top_source vref_top 10
vbot vref_bot_source 0 0.8625
rbot vref_bot_source vref_bot 10

* clock and mode pin
vclk clk_source 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
rclk clk_source clk 50
vlowpower lowpower_source 0 {lowpower*vdd}
rlowpower lowpower_source lowpower 50

* differential drive, swept for the transfer and a coherent sine for the transient
vdrive drive 0 dc 0 sin(0 {amplitude} {fin} 0 0 0)
vcm cm 0 1.1
einp vinp_source cm drive 0 0.5
einn vinn_source cm drive 0 -0.5
rinp vinp_source vinp 50
rinn vinn_source vinn 50

xpath avdd dvdd 0 vinp vinn vref_top vref_bot clk lowpower frontend_path

.option num_threads=1
.tran {tclk/50} {(conversions+skip+1)*tclk + tclk/2}

.control
set wr_singlescale
set wr_vecnames

* save the input, the comparator clock and every comparator input
set nodes = ( v(vinp) v(vinn) v(xpath.clk_sample) )
let k = 1
while k <= 31
  set index = "$&k"
  set nodes = ( $nodes v(xpath.outp$index) v(xpath.outn$index) )
  let k = k + 1
end
save $nodes

* Sweep the input with the comparators in reset. The step is coarse because ngspice in hsa mode solves
* a new operating point at every point (about 2 s each), and the post interpolates the transfer by a
* monotone cubic.
dc vdrive -0.44 0.44 20m
let vin = v(vinp) - v(vinn)
set columns = ( vin )
let k = 1
while k <= 31
  set index = "$&k"
  let d$index = v(xpath.outp$index) - v(xpath.outn$index)
  set columns = ( $columns d$index )
  let k = k + 1
end
wrdata frontend_transfer.txt $columns

* run the sine from the operating point
run
let vin = v(vinp) - v(vinn)
let clock = v(xpath.clk_sample)
set columns = ( vin clock )
let k = 1
while k <= 31
  set index = "$&k"
  let d$index = v(xpath.outp$index) - v(xpath.outn$index)
  set columns = ( $columns d$index )
  let k = k + 1
end
wrdata frontend_tran.txt $columns
.endc
.end
