frontend small-signal bandwidth, gain and delay match

.include ../build/netlist/ladder.spice
.include ../spice/frontend.spice
.include ../spice/comparator_bank.spice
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

* differential input at 1.1 V common mode, set to each threshold in turn
vcm cm 0 1.1
vdiff diff 0 dc 0 ac 1
ep sp cm diff 0 0.5
en sn cm diff 0 -0.5
rp sp vinp 50
rn sn vinn 50

* ladder and frontend, bias loop closed
xladder r38 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31 r32 r33 r34 r35 r36 r37 0 ladder
xfront avdd 0 lp vinp vinn r0 r2 r4 r6 r8 r10 r12 r14 r16 r18 r20 r22 r24 r26 r28 r30 r32 r34 r36 r38 r19 bias_out bias_out
+ outp1 outp2 outp3 outp4 outp5 outp6 outp7 outp8 outp9 outp10 outp11 outp12 outp13 outp14 outp15 outp16 outp17 outp18 outp19 outp20 outp21 outp22 outp23 outp24 outp25 outp26 outp27 outp28 outp29 outp30 outp31
+ outn1 outn2 outn3 outn4 outn5 outn6 outn7 outn8 outn9 outn10 outn11 outn12 outn13 outn14 outn15 outn16 outn17 outn18 outn19 outn20 outn21 outn22 outn23 outn24 outn25 outn26 outn27 outn28 outn29 outn30 outn31 frontend

* comparator bank as load, clock held low
vdvdd dvdd 0 {vdd}
xbank dvdd 0 0
+ outp1 outp2 outp3 outp4 outp5 outp6 outp7 outp8 outp9 outp10 outp11 outp12 outp13 outp14 outp15 outp16 outp17 outp18 outp19 outp20 outp21 outp22 outp23 outp24 outp25 outp26 outp27 outp28 outp29 outp30 outp31
+ outn1 outn2 outn3 outn4 outn5 outn6 outn7 outn8 outn9 outn10 outn11 outn12 outn13 outn14 outn15 outn16 outn17 outn18 outn19 outn20 outn21 outn22 outn23 outn24 outn25 outn26 outn27 outn28 outn29 outn30 outn31
+ onehot1 onehot2 onehot3 onehot4 onehot5 onehot6 onehot7 onehot8 onehot9 onehot10 onehot11 onehot12 onehot13 onehot14 onehot15 onehot16 onehot17 onehot18 onehot19 onehot20 onehot21 onehot22 onehot23 onehot24 onehot25 onehot26 onehot27 onehot28 onehot29 onehot30 onehot31
+ clk_encode comparator_bank

.option num_threads=1

* Skip the operating point's direct Newton attempt, because it fails at every bias point with the
* bank held in reset and the dynamic gmin stepping that follows starts from zero anyway.
.option noopiter

.control
save outp1 outn1 outp2 outn2 outp3 outn3 outp4 outn4 outp5 outn5 outp6 outn6 outp7 outn7 outp8 outn8
+ outp9 outn9 outp10 outn10 outp11 outn11 outp12 outn12 outp13 outn13 outp14 outn14 outp15 outn15
+ outp16 outn16 outp17 outn17 outp18 outn18 outp19 outn19 outp20 outn20 outp21 outn21 outp22 outn22
+ outp23 outn23 outp24 outn24 outp25 outn25 outp26 outn26 outp27 outn27 outp28 outn28 outp29 outn29
+ outp30 outn30 outp31 outn31 lp avdd sp vinp

* read the delay at the input frequency of each mode (100 MHz full rate, 25 MHz low power)
op
let probe = 1e8/(1 + 3*v(lp)/v(avdd))
set probe = "$&probe"
setplot const
let bandwidths = vector(31)*0
let gains = vector(31)*0
let delays = vector(31)*0
let capacitances = vector(31)*0

* bias each output at its own threshold and measure it
let k = 1
while k <= 31
  let index = k - 1
  let input = (2*k - 32)/38*0.475
  alter vdiff dc = input
  ac dec 40 1e6 1e10
  let output = mag(v(outp{$&k}) - v(outn{$&k}))
  let phase = cph(v(outp{$&k}) - v(outn{$&k}))
  meas ac low find output at=1e6
  let normal = output/low
  meas ac corner when normal=0.70710678 fall=1
  meas ac lag find phase at=$probe
  let susceptance = imag(v(sp) - v(vinp))/(50*0.5)
  meas ac input_b find susceptance at=$probe
  set corner = "$&corner"
  set low = "$&low"
  set lag = "$&lag"
  set input_b = "$&input_b"
  setplot const
  let bandwidths[$&index] = $corner
  let gains[$&index] = $low
  let delays[$&index] = -$lag/(2*pi*$probe)
  let capacitances[$&index] = $input_b/(2*pi*$probe)
  let k = k + 1
end

let bandwidth_mhz = minimum(bandwidths)/1e6
let gain = minimum(gains)

* match each direct output with its interpolated neighbours
let steps = abs(delays[1,30] - delays[0,29])
let delay_match_ps = 1e12*maximum(steps)
let delay_spread_ps = 1e12*(maximum(delays) - minimum(delays))
* input capacitance of each input pin with the other driven in antiphase
let input_cap_min_ff = 1e15*minimum(capacitances)
let input_cap_max_ff = 1e15*maximum(capacitances)

print bandwidth_mhz
print gain
print delay_match_ps
print delay_spread_ps
print input_cap_min_ff
print input_cap_max_ff
.endc

.end
