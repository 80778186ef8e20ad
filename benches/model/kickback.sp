model block: comparator kickback into the frontend
.include header.spice
.include cells.spice
.include correction_cells.spice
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

* static differential input 0.3 LSB above threshold 16, at 1.1 V common mode through 50 Ohm per side
vcm cm 0 1.1
vdiff diff 0 7.5m
ep sp cm diff 0 0.5
en sn cm diff 0 -0.5
rp sp vinp 50
rn sn vinn 50

* ladder and frontend, bias loop closed
xladder r38 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31 r32 r33 r34 r35 r36 r37 vss ladder
xfrontend avdd vss lp vinp vinn r0 r2 r4 r6 r8 r10 r12 r14 r16 r18 r20 r22 r24 r26 r28 r30 r32 r34 r36 r38 r19 tail_gate tail_gate
+ outp1 outp2 outp3 outp4 outp5 outp6 outp7 outp8 outp9 outp10 outp11 outp12 outp13 outp14 outp15 outp16 outp17 outp18 outp19 outp20 outp21 outp22 outp23 outp24 outp25 outp26 outp27 outp28 outp29 outp30 outp31
+ outn1 outn2 outn3 outn4 outn5 outn6 outn7 outn8 outn9 outn10 outn11 outn12 outn13 outn14 outn15 outn16 outn17 outn18 outn19 outn20 outn21 outn22 outn23 outn24 outn25 outn26 outn27 outn28 outn29 outn30 outn31 frontend

* clock the comparators at 200 MHz through 50 Ohm with 100 ps edges
vclk clk_source 0 pulse(0 {vdd} 2.5n 100p 100p 2.4n 5n)
rclk clk_source clk 50
xclock dvdd vss clk clk_sample clk_correct clk_encode clock_driver

* comparators, loaded by the correction cells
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
xcorrection dvdd vss clk_correct
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31
+ onehot1 onehot2 onehot3 onehot4 onehot5 onehot6 onehot7 onehot8 onehot9 onehot10 onehot11 onehot12 onehot13 onehot14 onehot15 onehot16 onehot17 onehot18 onehot19 onehot20 onehot21 onehot22 onehot23 onehot24 onehot25 onehot26 onehot27 onehot28 onehot29 onehot30 onehot31
+ correction

.option num_threads=1

.control
set all = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 )
foreach k $all
  save outp$k outn$k
end
save clk dvdd

* four conversions from the operating point
tran 20p 18.5n

* compare each comparator input just before the fourth edge with its value before the first
* The first edge follows the operating point, so its input carries no kickback of an earlier conversion.
let level = v(dvdd)[0]/2
meas tran first_edge when v(clk)=$&level rise=1
meas tran fourth_edge when v(clk)=$&level rise=4
let before_first = first_edge - 20p
let before_fourth = fourth_edge - 20p
let residual = vector(31)*0
foreach k $all
  let index = $k - 1
  let input = v(outp$k) - v(outn$k)
  meas tran clean find input at=$&before_first
  meas tran kicked find input at=$&before_fourth
  let residual[$&index] = kicked - clean
end
let kickback_residual_mv = 1000*maximum(abs(residual))
print kickback_residual_mv
echo model: kickback residual $&kickback_residual_mv mV
shell rm -f kickback.txt
foreach k $all
  let index = $k - 1
  let value = residual[$&index]
  echo $k $&value >> kickback.txt
end
.endc

.end
