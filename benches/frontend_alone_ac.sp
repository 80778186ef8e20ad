frontend alone, small-signal bandwidth

.include ../spice/frontend.spice
.include ../spice/comparator.spice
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

* load the outputs with comparators, clock held low
vdvdd dvdd 0 {vdd}
xcmp1 dvdd 0 0 outp1 outn1 t1 tb1 comparator
xcmp2 dvdd 0 0 outp2 outn2 t2 tb2 comparator
xcmp3 dvdd 0 0 outp3 outn3 t3 tb3 comparator
xcmp4 dvdd 0 0 outp4 outn4 t4 tb4 comparator
xcmp5 dvdd 0 0 outp5 outn5 t5 tb5 comparator
xcmp6 dvdd 0 0 outp6 outn6 t6 tb6 comparator
xcmp7 dvdd 0 0 outp7 outn7 t7 tb7 comparator
xcmp8 dvdd 0 0 outp8 outn8 t8 tb8 comparator
xcmp9 dvdd 0 0 outp9 outn9 t9 tb9 comparator
xcmp10 dvdd 0 0 outp10 outn10 t10 tb10 comparator
xcmp11 dvdd 0 0 outp11 outn11 t11 tb11 comparator
xcmp12 dvdd 0 0 outp12 outn12 t12 tb12 comparator
xcmp13 dvdd 0 0 outp13 outn13 t13 tb13 comparator
xcmp14 dvdd 0 0 outp14 outn14 t14 tb14 comparator
xcmp15 dvdd 0 0 outp15 outn15 t15 tb15 comparator
xcmp16 dvdd 0 0 outp16 outn16 t16 tb16 comparator
xcmp17 dvdd 0 0 outp17 outn17 t17 tb17 comparator
xcmp18 dvdd 0 0 outp18 outn18 t18 tb18 comparator
xcmp19 dvdd 0 0 outp19 outn19 t19 tb19 comparator
xcmp20 dvdd 0 0 outp20 outn20 t20 tb20 comparator
xcmp21 dvdd 0 0 outp21 outn21 t21 tb21 comparator
xcmp22 dvdd 0 0 outp22 outn22 t22 tb22 comparator
xcmp23 dvdd 0 0 outp23 outn23 t23 tb23 comparator
xcmp24 dvdd 0 0 outp24 outn24 t24 tb24 comparator
xcmp25 dvdd 0 0 outp25 outn25 t25 tb25 comparator
xcmp26 dvdd 0 0 outp26 outn26 t26 tb26 comparator
xcmp27 dvdd 0 0 outp27 outn27 t27 tb27 comparator
xcmp28 dvdd 0 0 outp28 outn28 t28 tb28 comparator
xcmp29 dvdd 0 0 outp29 outn29 t29 tb29 comparator
xcmp30 dvdd 0 0 outp30 outn30 t30 tb30 comparator
xcmp31 dvdd 0 0 outp31 outn31 t31 tb31 comparator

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
