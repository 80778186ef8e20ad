model block: frontend and ladder tap response at each threshold
.include header.spice
.include cells.spice
.include block.spice

* supplies and references
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vvss vss 0 0
vlp lp 0 {lowpower*vdd}
vtop top 0 1.3375
vbot bot 0 0.8625
rtop top r38 10
rbot bot r0 10

* differential input at 1.1 V common mode through 50 Ohm per side
vcm cm 0 1.1
vdiff diff 0 dc 0 ac 1
ep sp cm diff 0 0.5
en sn cm diff 0 -0.5
rp sp vinp 50
rn sn vinn 50

* ladder and frontend, bias loop closed
xladder r38 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31 r32 r33 r34 r35 r36 r37 vss ladder
xfrontend avdd vss lp vinp vinn r0 r2 r4 r6 r8 r10 r12 r14 r16 r18 r20 r22 r24 r26 r28 r30 r32 r34 r36 r38 r19 tail_gate tail_gate
+ outp1 outp2 outp3 outp4 outp5 outp6 outp7 outp8 outp9 outp10 outp11 outp12 outp13 outp14 outp15 outp16 outp17 outp18 outp19 outp20 outp21 outp22 outp23 outp24 outp25 outp26 outp27 outp28 outp29 outp30 outp31
+ outn1 outn2 outn3 outn4 outn5 outn6 outn7 outn8 outn9 outn10 outn11 outn12 outn13 outn14 outn15 outn16 outn17 outn18 outn19 outn20 outn21 outn22 outn23 outn24 outn25 outn26 outn27 outn28 outn29 outn30 outn31 frontend

* comparator loads, clock held low
xcomparator1 dvdd vss vss outp1 outn1 t1 tb1 comparator
xcomparator2 dvdd vss vss outp2 outn2 t2 tb2 comparator
xcomparator3 dvdd vss vss outp3 outn3 t3 tb3 comparator
xcomparator4 dvdd vss vss outp4 outn4 t4 tb4 comparator
xcomparator5 dvdd vss vss outp5 outn5 t5 tb5 comparator
xcomparator6 dvdd vss vss outp6 outn6 t6 tb6 comparator
xcomparator7 dvdd vss vss outp7 outn7 t7 tb7 comparator
xcomparator8 dvdd vss vss outp8 outn8 t8 tb8 comparator
xcomparator9 dvdd vss vss outp9 outn9 t9 tb9 comparator
xcomparator10 dvdd vss vss outp10 outn10 t10 tb10 comparator
xcomparator11 dvdd vss vss outp11 outn11 t11 tb11 comparator
xcomparator12 dvdd vss vss outp12 outn12 t12 tb12 comparator
xcomparator13 dvdd vss vss outp13 outn13 t13 tb13 comparator
xcomparator14 dvdd vss vss outp14 outn14 t14 tb14 comparator
xcomparator15 dvdd vss vss outp15 outn15 t15 tb15 comparator
xcomparator16 dvdd vss vss outp16 outn16 t16 tb16 comparator
xcomparator17 dvdd vss vss outp17 outn17 t17 tb17 comparator
xcomparator18 dvdd vss vss outp18 outn18 t18 tb18 comparator
xcomparator19 dvdd vss vss outp19 outn19 t19 tb19 comparator
xcomparator20 dvdd vss vss outp20 outn20 t20 tb20 comparator
xcomparator21 dvdd vss vss outp21 outn21 t21 tb21 comparator
xcomparator22 dvdd vss vss outp22 outn22 t22 tb22 comparator
xcomparator23 dvdd vss vss outp23 outn23 t23 tb23 comparator
xcomparator24 dvdd vss vss outp24 outn24 t24 tb24 comparator
xcomparator25 dvdd vss vss outp25 outn25 t25 tb25 comparator
xcomparator26 dvdd vss vss outp26 outn26 t26 tb26 comparator
xcomparator27 dvdd vss vss outp27 outn27 t27 tb27 comparator
xcomparator28 dvdd vss vss outp28 outn28 t28 tb28 comparator
xcomparator29 dvdd vss vss outp29 outn29 t29 tb29 comparator
xcomparator30 dvdd vss vss outp30 outn30 t30 tb30 comparator
xcomparator31 dvdd vss vss outp31 outn31 t31 tb31 comparator

.option num_threads=1

.control
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  save outp$k outn$k
end
save vinp vinn r0 r2 r4 r6 r8 r10 r12 r14 r16 r18 r20 r22 r24 r26 r28 r30 r32 r34 r36 r38

* bias each direct output at its own threshold, preamplifiers 2 to 17
set wr_singlescale
set wr_vecnames
foreach p 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  setplot const
  let k = 2*$p - 3
  let top = 2*$p
  let bottom = 38 - 2*$p
  let input = (2*k - 32)/38*0.475
  alter vdiff dc = input
  ac dec 20 1e6 1e10

  * write the direct output, the tap difference and the input at the pins
  let direct = v(outp{$&k}) - v(outn{$&k})
  let tap = v(r{$&top}) - v(r{$&bottom})
  let direct_re = real(direct)
  let direct_im = imag(direct)
  let pin = v(vinp) - v(vinn)
  let pin_re = real(pin)
  let pin_im = imag(pin)
  let tap_re = real(tap)
  let tap_im = imag(tap)
  wrdata frontend_ac_$p direct_re direct_im tap_re tap_im pin_re pin_im
  echo model: preamplifier $p at output $&k
  destroy all
end
.endc

.end
