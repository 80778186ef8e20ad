bias OTA headroom

.include ../build/netlist/replica.spice
.include ../build/netlist/bias_ota.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=1.8
.param lowpower=0

* supplies and references
vavdd avdd 0 {vdd}
vlp lp 0 {lowpower*vdd}
vtop top 0 1.3375
vbot bot 0 0.8625
rtop top r38 10
rbot bot r0 10

* The tail line drives only gates, so the replica and OTA alone set the loop's operating point, and probing
* their devices here keeps this row readable when the frontend is simulated from its extracted layout.
xladder r38 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31 r32 r33 r34 r35 r36 r37 0 ladder
xreplica avdd 0 lp r19 tail sense replica
xbias avdd 0 sense bias_out bias_out tail bias_ota

.option num_threads=1

.control
op

* margin of the OTA output devices out of triode
let nfet_margin = v(bias_out) - v(xbias.cs) - abs(@m.xbias.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let pfet_margin = v(avdd) - v(bias_out) - abs(@m.xbias.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ota_headroom_mv = 1000*min(nfet_margin, pfet_margin)
print ota_headroom_mv

* load drop against its target
let drop = v(avdd) - v(sense)
let target = 2*v(avdd)/7
let drop_error_pct = 100*abs(drop - target)/target
print drop_error_pct
.endc

.end
