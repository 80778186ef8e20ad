frontend DC thresholds, gain and static INL

.include ../build/netlist/ladder.spice
.include ../spice/frontend.spice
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

* differential input at 1.1 V common mode
vdiff diff 0 0
ep sp 0 value={1.1 + v(diff)/2}
en sn 0 value={1.1 - v(diff)/2}
rp sp vinp 50
rn sn vinn 50

* ladder and frontend, bias loop closed
xladder r38 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31 r32 r33 r34 r35 r36 r37 0 ladder
xfront avdd 0 lp vinp vinn r0 r2 r4 r6 r8 r10 r12 r14 r16 r18 r20 r22 r24 r26 r28 r30 r32 r34 r36 r38 r19 bias_out bias_out
+ outp1 outp2 outp3 outp4 outp5 outp6 outp7 outp8 outp9 outp10 outp11 outp12 outp13 outp14 outp15 outp16 outp17 outp18 outp19 outp20 outp21 outp22 outp23 outp24 outp25 outp26 outp27 outp28 outp29 outp30 outp31
+ outn1 outn2 outn3 outn4 outn5 outn6 outn7 outn8 outn9 outn10 outn11 outn12 outn13 outn14 outn15 outn16 outn17 outn18 outn19 outn20 outn21 outn22 outn23 outn24 outn25 outn26 outn27 outn28 outn29 outn30 outn31 frontend

.option num_threads=1

* Skip the operating point's direct Newton attempt, because it fails at every sweep point
* and the dynamic gmin stepping that follows starts from zero anyway.
.option noopiter

.control
save outp1 outn1 outp2 outn2 outp3 outn3 outp4 outn4 outp5 outn5 outp6 outn6 outp7 outn7 outp8 outn8
+ outp9 outn9 outp10 outn10 outp11 outn11 outp12 outn12 outp13 outn13 outp14 outn14 outp15 outn15
+ outp16 outn16 outp17 outn17 outp18 outn18 outp19 outn19 outp20 outn20 outp21 outn21 outp22 outn22
+ outp23 outn23 outp24 outn24 outp25 outn25 outp26 outn26 outp27 outn27 outp28 outn28 outp29 outn29
+ outp30 outn30 outp31 outn31 r0 r38
dc vdiff -0.44 0.44 8m

* find each threshold and the gain there
let span = v(r38)[0] - v(r0)[0]
let thresholds = vector(31)*0
let gains = vector(31)*0
let k = 1
while k <= 31
  let index = k - 1
  let output = v(outp{$&k}) - v(outn{$&k})
  meas dc crossing when output=0 cross=1
  let slope = deriv(output)
  meas dc slope_there find slope when output=0 cross=1
  let thresholds[$&index] = crossing
  let gains[$&index] = slope_there
  let k = k + 1
end

* The ideal thresholds follow the span at the pins, so that the 10 Ohm sources do not count as error.
let ideal = (2*(vector(31) + 1) - 32)/38*span
let error = thresholds - ideal
let threshold_error_lsb = maximum(abs(error))/0.025
let threshold_rms_mv = 1000*sqrt(mean(error*error))

* INL against the line through the end thresholds
let step = (thresholds[30] - thresholds[0])/30
let line = thresholds[0] + vector(31)*step
let threshold_inl_lsb = maximum(abs(thresholds - line))/step

let gain_min = minimum(gains)
print threshold_error_lsb
print threshold_inl_lsb
print threshold_rms_mv
print gain_min
.endc

.end
