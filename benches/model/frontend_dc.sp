model block: ladder and frontend transfer on a slow ramp
.include header.spice
.include cells.spice
.include block.spice

* supplies and references
vavdd avdd 0 {vdd}
vvss vss 0 0
vlp lp 0 {lowpower*vdd}
vtop top 0 1.3375
vbot bot 0 0.8625
rtop top r38 10
rbot bot r0 10

* differential input at 1.1 V common mode through 50 Ohm per side, ramped up and down again
vdiff diff 0 pwl(0 -0.44 0.4u 0.44 0.8u -0.44)
ep sp 0 value={1.1 + v(diff)/2}
en sn 0 value={1.1 - v(diff)/2}
rp sp vinp 50
rn sn vinn 50

* ladder and frontend, bias loop closed
xladder r38 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31 r32 r33 r34 r35 r36 r37 vss ladder
xfrontend avdd vss lp vinp vinn r0 r2 r4 r6 r8 r10 r12 r14 r16 r18 r20 r22 r24 r26 r28 r30 r32 r34 r36 r38 r19 tail_gate tail_gate
+ outp1 outp2 outp3 outp4 outp5 outp6 outp7 outp8 outp9 outp10 outp11 outp12 outp13 outp14 outp15 outp16 outp17 outp18 outp19 outp20 outp21 outp22 outp23 outp24 outp25 outp26 outp27 outp28 outp29 outp30 outp31
+ outn1 outn2 outn3 outn4 outn5 outn6 outn7 outn8 outn9 outn10 outn11 outn12 outn13 outn14 outn15 outn16 outn17 outn18 outn19 outn20 outn21 outn22 outn23 outn24 outn25 outn26 outn27 outn28 outn29 outn30 outn31 frontend

.option num_threads=1

.control
set names = ( )
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  save outp$k outn$k
end
save r0 r38 diff

* ramp rather than sweep, because every point of a DC sweep solves a new operating point
* The outputs lag the ramp by about 2 mV, and the average of the two directions cancels it.
tran 2n 0.8u 0 2n

* write every output's transfer and the ladder ends
let span = v(r38) - v(r0)
let vin = v(diff)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let d$k = v(outp$k) - v(outn$k)
  set names = ( $names d$k )
end
set wr_singlescale
set wr_vecnames
wrdata frontend_dc.txt vin span $names
echo model: wrote frontend_dc.txt
.endc

.end
