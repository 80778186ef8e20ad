frontend alone, small-signal bandwidth

.include ../spice/frontend.spice
.include ../spice/comparator_bank.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=1.8
.param lowpower=0

* feed the supplies
vavdd avdd 0 {vdd}
vlp lp 0 {lowpower*vdd}

* hold each reference at its ladder voltage
vr0 sr0 0 0.8625
rr0 sr0 r0 100
vr2 sr2 0 0.8875
rr2 sr2 r2 100
vr4 sr4 0 0.9125
rr4 sr4 r4 100
vr6 sr6 0 0.9375
rr6 sr6 r6 100
vr8 sr8 0 0.9625
rr8 sr8 r8 100
vr10 sr10 0 0.9875
rr10 sr10 r10 100
vr12 sr12 0 1.0125
rr12 sr12 r12 100
vr14 sr14 0 1.0375
rr14 sr14 r14 100
vr16 sr16 0 1.0625
rr16 sr16 r16 100
vr18 sr18 0 1.0875
rr18 sr18 r18 100
vr20 sr20 0 1.1125
rr20 sr20 r20 100
vr22 sr22 0 1.1375
rr22 sr22 r22 100
vr24 sr24 0 1.1625
rr24 sr24 r24 100
vr26 sr26 0 1.1875
rr26 sr26 r26 100
vr28 sr28 0 1.2125
rr28 sr28 r28 100
vr30 sr30 0 1.2375
rr30 sr30 r30 100
vr32 sr32 0 1.2625
rr32 sr32 r32 100
vr34 sr34 0 1.2875
rr34 sr34 r34 100
vr36 sr36 0 1.3125
rr36 sr36 r36 100
vr38 sr38 0 1.3375
rr38 sr38 r38 100
vr19 sr19 0 1.1000
rr19 sr19 r19 100

* drive the input at midscale
vp sp 0 dc 1.1 ac 0.5
vn sn 0 dc 1.1 ac -0.5
rp sp vinp 50
rn sn vinn 50

* place the frontend with its bias loop closed
xfront avdd 0 lp vinp vinn r0 r2 r4 r6 r8 r10 r12 r14 r16 r18 r20 r22 r24 r26 r28 r30 r32 r34 r36 r38 r19 bias_out bias_out
+ outp1 outp2 outp3 outp4 outp5 outp6 outp7 outp8 outp9 outp10 outp11 outp12 outp13 outp14 outp15 outp16 outp17 outp18 outp19 outp20 outp21 outp22 outp23 outp24 outp25 outp26 outp27 outp28 outp29 outp30 outp31
+ outn1 outn2 outn3 outn4 outn5 outn6 outn7 outn8 outn9 outn10 outn11 outn12 outn13 outn14 outn15 outn16 outn17 outn18 outn19 outn20 outn21 outn22 outn23 outn24 outn25 outn26 outn27 outn28 outn29 outn30 outn31 frontend

* load the outputs with the comparator bank, clock held low
vdvdd dvdd 0 {vdd}
xbank dvdd 0 0
+ outp1 outp2 outp3 outp4 outp5 outp6 outp7 outp8 outp9 outp10 outp11 outp12 outp13 outp14 outp15 outp16 outp17 outp18 outp19 outp20 outp21 outp22 outp23 outp24 outp25 outp26 outp27 outp28 outp29 outp30 outp31
+ outn1 outn2 outn3 outn4 outn5 outn6 outn7 outn8 outn9 outn10 outn11 outn12 outn13 outn14 outn15 outn16 outn17 outn18 outn19 outn20 outn21 outn22 outn23 outn24 outn25 outn26 outn27 outn28 outn29 outn30 outn31
+ onehot1 onehot2 onehot3 onehot4 onehot5 onehot6 onehot7 onehot8 onehot9 onehot10 onehot11 onehot12 onehot13 onehot14 onehot15 onehot16 onehot17 onehot18 onehot19 onehot20 onehot21 onehot22 onehot23 onehot24 onehot25 onehot26 onehot27 onehot28 onehot29 onehot30 onehot31
+ clk_encode comparator_bank

.option num_threads=1

.control
save outp15 outn15 outp16 outn16
op
ac dec 20 1e6 1e10

* normalise a direct and an interpolated output to their gain at 1 MHz
let o15 = mag(v(outp15) - v(outn15))
let n15 = o15/o15[0]
meas ac bw15 when n15=0.70710678 fall=1
let o16 = mag(v(outp16) - v(outn16))
let n16 = o16/o16[0]
meas ac bw16 when n16=0.70710678 fall=1
let bandwidth_mhz = min(bw15, bw16)/1e6
let gain = min(o15[0], o16[0])
print bandwidth_mhz
print gain
.endc

.end
