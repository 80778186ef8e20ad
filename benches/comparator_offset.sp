teaflash comparator offsets by successive approximation
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/comparator.spice
.include ../spice/correction.spice
.include ../build/netlist/clock_driver.spice

.param vdd=1.8
.param vcm=1.35

* feed the supplies
vdvdd dvdd 0 {vdd}
vvss vss 0 0

* drive one rising clock edge at 0.5 ns through 50 Ohm with 100 ps edges
vclk clk_source 0 pulse(0 {vdd} 0.5n 100p 100p 2.4n 5n)
rclk clk_source clk 50
xclock dvdd vss clk clk_sample clk_correct clk_encode clock_driver

* drive each comparator differentially through 50 Ohm per side
vp1 p1_source 0 {vcm}
rp1 p1_source inp1 50
vn1 n1_source 0 {vcm}
rn1 n1_source inn1 50
xcomparator1 dvdd vss clk_sample inp1 inn1 t1 tb1 comparator
vp2 p2_source 0 {vcm}
rp2 p2_source inp2 50
vn2 n2_source 0 {vcm}
rn2 n2_source inn2 50
xcomparator2 dvdd vss clk_sample inp2 inn2 t2 tb2 comparator
vp3 p3_source 0 {vcm}
rp3 p3_source inp3 50
vn3 n3_source 0 {vcm}
rn3 n3_source inn3 50
xcomparator3 dvdd vss clk_sample inp3 inn3 t3 tb3 comparator
vp4 p4_source 0 {vcm}
rp4 p4_source inp4 50
vn4 n4_source 0 {vcm}
rn4 n4_source inn4 50
xcomparator4 dvdd vss clk_sample inp4 inn4 t4 tb4 comparator
vp5 p5_source 0 {vcm}
rp5 p5_source inp5 50
vn5 n5_source 0 {vcm}
rn5 n5_source inn5 50
xcomparator5 dvdd vss clk_sample inp5 inn5 t5 tb5 comparator
vp6 p6_source 0 {vcm}
rp6 p6_source inp6 50
vn6 n6_source 0 {vcm}
rn6 n6_source inn6 50
xcomparator6 dvdd vss clk_sample inp6 inn6 t6 tb6 comparator
vp7 p7_source 0 {vcm}
rp7 p7_source inp7 50
vn7 n7_source 0 {vcm}
rn7 n7_source inn7 50
xcomparator7 dvdd vss clk_sample inp7 inn7 t7 tb7 comparator
vp8 p8_source 0 {vcm}
rp8 p8_source inp8 50
vn8 n8_source 0 {vcm}
rn8 n8_source inn8 50
xcomparator8 dvdd vss clk_sample inp8 inn8 t8 tb8 comparator
vp9 p9_source 0 {vcm}
rp9 p9_source inp9 50
vn9 n9_source 0 {vcm}
rn9 n9_source inn9 50
xcomparator9 dvdd vss clk_sample inp9 inn9 t9 tb9 comparator
vp10 p10_source 0 {vcm}
rp10 p10_source inp10 50
vn10 n10_source 0 {vcm}
rn10 n10_source inn10 50
xcomparator10 dvdd vss clk_sample inp10 inn10 t10 tb10 comparator
vp11 p11_source 0 {vcm}
rp11 p11_source inp11 50
vn11 n11_source 0 {vcm}
rn11 n11_source inn11 50
xcomparator11 dvdd vss clk_sample inp11 inn11 t11 tb11 comparator
vp12 p12_source 0 {vcm}
rp12 p12_source inp12 50
vn12 n12_source 0 {vcm}
rn12 n12_source inn12 50
xcomparator12 dvdd vss clk_sample inp12 inn12 t12 tb12 comparator
vp13 p13_source 0 {vcm}
rp13 p13_source inp13 50
vn13 n13_source 0 {vcm}
rn13 n13_source inn13 50
xcomparator13 dvdd vss clk_sample inp13 inn13 t13 tb13 comparator
vp14 p14_source 0 {vcm}
rp14 p14_source inp14 50
vn14 n14_source 0 {vcm}
rn14 n14_source inn14 50
xcomparator14 dvdd vss clk_sample inp14 inn14 t14 tb14 comparator
vp15 p15_source 0 {vcm}
rp15 p15_source inp15 50
vn15 n15_source 0 {vcm}
rn15 n15_source inn15 50
xcomparator15 dvdd vss clk_sample inp15 inn15 t15 tb15 comparator
vp16 p16_source 0 {vcm}
rp16 p16_source inp16 50
vn16 n16_source 0 {vcm}
rn16 n16_source inn16 50
xcomparator16 dvdd vss clk_sample inp16 inn16 t16 tb16 comparator
vp17 p17_source 0 {vcm}
rp17 p17_source inp17 50
vn17 n17_source 0 {vcm}
rn17 n17_source inn17 50
xcomparator17 dvdd vss clk_sample inp17 inn17 t17 tb17 comparator
vp18 p18_source 0 {vcm}
rp18 p18_source inp18 50
vn18 n18_source 0 {vcm}
rn18 n18_source inn18 50
xcomparator18 dvdd vss clk_sample inp18 inn18 t18 tb18 comparator
vp19 p19_source 0 {vcm}
rp19 p19_source inp19 50
vn19 n19_source 0 {vcm}
rn19 n19_source inn19 50
xcomparator19 dvdd vss clk_sample inp19 inn19 t19 tb19 comparator
vp20 p20_source 0 {vcm}
rp20 p20_source inp20 50
vn20 n20_source 0 {vcm}
rn20 n20_source inn20 50
xcomparator20 dvdd vss clk_sample inp20 inn20 t20 tb20 comparator
vp21 p21_source 0 {vcm}
rp21 p21_source inp21 50
vn21 n21_source 0 {vcm}
rn21 n21_source inn21 50
xcomparator21 dvdd vss clk_sample inp21 inn21 t21 tb21 comparator
vp22 p22_source 0 {vcm}
rp22 p22_source inp22 50
vn22 n22_source 0 {vcm}
rn22 n22_source inn22 50
xcomparator22 dvdd vss clk_sample inp22 inn22 t22 tb22 comparator
vp23 p23_source 0 {vcm}
rp23 p23_source inp23 50
vn23 n23_source 0 {vcm}
rn23 n23_source inn23 50
xcomparator23 dvdd vss clk_sample inp23 inn23 t23 tb23 comparator
vp24 p24_source 0 {vcm}
rp24 p24_source inp24 50
vn24 n24_source 0 {vcm}
rn24 n24_source inn24 50
xcomparator24 dvdd vss clk_sample inp24 inn24 t24 tb24 comparator
vp25 p25_source 0 {vcm}
rp25 p25_source inp25 50
vn25 n25_source 0 {vcm}
rn25 n25_source inn25 50
xcomparator25 dvdd vss clk_sample inp25 inn25 t25 tb25 comparator
vp26 p26_source 0 {vcm}
rp26 p26_source inp26 50
vn26 n26_source 0 {vcm}
rn26 n26_source inn26 50
xcomparator26 dvdd vss clk_sample inp26 inn26 t26 tb26 comparator
vp27 p27_source 0 {vcm}
rp27 p27_source inp27 50
vn27 n27_source 0 {vcm}
rn27 n27_source inn27 50
xcomparator27 dvdd vss clk_sample inp27 inn27 t27 tb27 comparator
vp28 p28_source 0 {vcm}
rp28 p28_source inp28 50
vn28 n28_source 0 {vcm}
rn28 n28_source inn28 50
xcomparator28 dvdd vss clk_sample inp28 inn28 t28 tb28 comparator
vp29 p29_source 0 {vcm}
rp29 p29_source inp29 50
vn29 n29_source 0 {vcm}
rn29 n29_source inn29 50
xcomparator29 dvdd vss clk_sample inp29 inn29 t29 tb29 comparator
vp30 p30_source 0 {vcm}
rp30 p30_source inp30 50
vn30 n30_source 0 {vcm}
rn30 n30_source inn30 50
xcomparator30 dvdd vss clk_sample inp30 inn30 t30 tb30 comparator
vp31 p31_source 0 {vcm}
rp31 p31_source inp31 50
vn31 n31_source 0 {vcm}
rn31 n31_source inn31 50
xcomparator31 dvdd vss clk_sample inp31 inn31 t31 tb31 comparator

* load the latches with the correction cells
xcorrection dvdd vss clk_correct
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31
+ onehot1 onehot2 onehot3 onehot4 onehot5 onehot6 onehot7 onehot8 onehot9 onehot10 onehot11 onehot12 onehot13 onehot14 onehot15 onehot16 onehot17 onehot18 onehot19 onehot20 onehot21 onehot22 onehot23 onehot24 onehot25 onehot26 onehot27 onehot28 onehot29 onehot30 onehot31
+ correction

.options num_threads=1

.control
shell rm -f comparator_offset.txt
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  save v(t$k) v(tb$k)
end
set step = 20.48m

* halve the step after each decision, twelve decisions in all
* Each input source holds its comparator's present estimate, because vectors do not outlive the plot of their transient.
repeat 12
  tran 20p 2.2n
  let last = length(time) - 1
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let positive = @vp$k[dc]
    let negative = @vn$k[dc]
    let high = v(t$k)[last] gt v(tb$k)[last]
    let estimate = positive - negative - $step*(2*high - 1)
    let positive = (positive + negative + estimate)/2
    let negative = positive - estimate
    alter vp$k $&positive
    alter vn$k $&negative
  end
  let half = $step/2
  set step = "$&half"
  echo decided to $step
  destroy all
end

* write the trip point of each comparator in mV
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let positive = @vp$k[dc]
  let negative = @vn$k[dc]
  let offset = (positive - negative)*1000
  echo $k $&offset >> comparator_offset.txt
end
.endc

.end
