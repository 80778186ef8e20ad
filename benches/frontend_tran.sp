teaflash frontend dynamic threshold error
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/ladder.spice
.include ../spice/frontend.spice
.include ../spice/comparator_bank.spice

.param vdd=1.8 lowpower=0
.param fclk_mhz={200 - 150*lowpower}
.param conversions=35 cycles=17 skip=2
.param tclk={1e-6/fclk_mhz}
.param amplitude={0.8*pwr(10,-0.5/20)/2}
.param fin={cycles/conversions*fclk_mhz*1e6}

* The ladder, frontend and comparator bank as they sit in the converter, with the converter's
* estimated wiring. The encoder is left out.
.subckt frontend_path avdd dvdd vss vinp vinn vref_top vref_bot clk lowpower
xladder vref_top vref_bot r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31 r32 r33 r34 r35 r36 r37 vss ladder
xfrontend avdd vss lowpower vinp vinn vref_bot r2 r4 r6 r8 r10 r12 r14 r16 r18 r20 r22 r24 r26 r28 r30 r32 r34 r36 vref_top r19 tail_gate tail_gate
+ outp1 outp2 outp3 outp4 outp5 outp6 outp7 outp8 outp9 outp10 outp11 outp12 outp13 outp14 outp15 outp16 outp17 outp18 outp19 outp20 outp21 outp22 outp23 outp24 outp25 outp26 outp27 outp28 outp29 outp30 outp31
+ outn1 outn2 outn3 outn4 outn5 outn6 outn7 outn8 outn9 outn10 outn11 outn12 outn13 outn14 outn15 outn16 outn17 outn18 outn19 outn20 outn21 outn22 outn23 outn24 outn25 outn26 outn27 outn28 outn29 outn30 outn31 frontend
xbank dvdd vss clk
+ outp1 outp2 outp3 outp4 outp5 outp6 outp7 outp8 outp9 outp10 outp11 outp12 outp13 outp14 outp15 outp16 outp17 outp18 outp19 outp20 outp21 outp22 outp23 outp24 outp25 outp26 outp27 outp28 outp29 outp30 outp31
+ outn1 outn2 outn3 outn4 outn5 outn6 outn7 outn8 outn9 outn10 outn11 outn12 outn13 outn14 outn15 outn16 outn17 outn18 outn19 outn20 outn21 outn22 outn23 outn24 outn25 outn26 outn27 outn28 outn29 outn30 outn31
+ onehot1 onehot2 onehot3 onehot4 onehot5 onehot6 onehot7 onehot8 onehot9 onehot10 onehot11 onehot12 onehot13 onehot14 onehot15 onehot16 onehot17 onehot18 onehot19 onehot20 onehot21 onehot22 onehot23 onehot24 onehot25 onehot26 onehot27 onehot28 onehot29 onehot30 onehot31
+ clk_encode comparator_bank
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

* Skip the operating point's direct Newton attempt, because it fails at every sweep point and
* before the sine, and the dynamic gmin stepping that follows starts from zero anyway.
.option noopiter

.tran {tclk/50} {(conversions+skip+1)*tclk + tclk/2}

.control
set wr_singlescale
set wr_vecnames

* save the input, the comparator clock and every comparator input
set nodes = ( v(vinp) v(vinn) v(xpath.xbank.clk_sample) )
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
let clock = v(xpath.xbank.clk_sample)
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
