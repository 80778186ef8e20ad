bias start-up from a supply ramp

.include ../build/netlist/ladder.spice
.include ../spice/frontend.spice
.include ../spice/comparator_bank.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=1.8
.param lowpower=0

* ramp supplies, references and input from zero
vavdd avdd 0 pwl(0 0 100n {vdd})
vdvdd dvdd 0 pwl(0 0 100n {vdd})
vlp lp 0 pwl(0 0 100n {lowpower*vdd})
vtop top 0 pwl(0 0 100n {1.3375})
vbot bot 0 pwl(0 0 100n {0.8625})
vp sp 0 pwl(0 0 100n {1.1})
vn sn 0 pwl(0 0 100n {1.1})

xfront avdd 0 lp vinp vinn r0 r2 r4 r6 r8 r10 r12 r14 r16 r18 r20 r22 r24 r26 r28 r30 r32 r34 r36 r38 r19 bias_out bias_out
+ outp1 outp2 outp3 outp4 outp5 outp6 outp7 outp8 outp9 outp10 outp11 outp12 outp13 outp14 outp15 outp16 outp17 outp18 outp19 outp20 outp21 outp22 outp23 outp24 outp25 outp26 outp27 outp28 outp29 outp30 outp31
+ outn1 outn2 outn3 outn4 outn5 outn6 outn7 outn8 outn9 outn10 outn11 outn12 outn13 outn14 outn15 outn16 outn17 outn18 outn19 outn20 outn21 outn22 outn23 outn24 outn25 outn26 outn27 outn28 outn29 outn30 outn31 frontend

.include frontend_harness.spice

.option num_threads=1

.control
save xfront.tail
tran 2n 3u

* time the tail to 1% of its final voltage
meas tran final avg v(xfront.tail) from=2.8u to=3u
let error = abs(v(xfront.tail) - final)/final
meas tran last when error=0.01 cross=last
let settle_ns = (last - 90e-9)*1e9
print settle_ns
.endc

.end
