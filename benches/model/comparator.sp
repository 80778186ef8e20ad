model block: comparator offsets, clock delay and aperture
.include header.spice
.include cells.spice
.include block.spice

.param vcm=1.35

* supplies
vdvdd dvdd 0 {vdd}
vvss vss 0 0

* drive one rising clock edge at 0.5 ns through 50 Ohm with 100 ps edges
vclk clk_source 0 pulse(0 {vdd} 0.5n 100p 100p 2.4n 5n)
rclk clk_source clk 50

* ramp slopes, zero during the offset search
vrise rise 0 0
vfall fall 0 0

* Each comparator is driven through 50 Ohm per side by a DC pair that holds its offset estimate,
* plus a ramp clipped at 50 mV that crosses zero at the time held by its cross source.
* Odd comparators see a rising ramp and even ones a falling ramp.
vp1 p1_dc 0 {vcm}
bp1 p1_source p1_dc v=0.5*max(-0.05,min(0.05,v(rise)*(time-v(cross1))))
rp1 p1_source inp1 50
vn1 n1_dc 0 {vcm}
bn1 n1_source n1_dc v=-0.5*max(-0.05,min(0.05,v(rise)*(time-v(cross1))))
rn1 n1_source inn1 50
vcross1 cross1 0 0.75n
vp2 p2_dc 0 {vcm}
bp2 p2_source p2_dc v=0.5*max(-0.05,min(0.05,v(fall)*(time-v(cross2))))
rp2 p2_source inp2 50
vn2 n2_dc 0 {vcm}
bn2 n2_source n2_dc v=-0.5*max(-0.05,min(0.05,v(fall)*(time-v(cross2))))
rn2 n2_source inn2 50
vcross2 cross2 0 0.75n
vp3 p3_dc 0 {vcm}
bp3 p3_source p3_dc v=0.5*max(-0.05,min(0.05,v(rise)*(time-v(cross3))))
rp3 p3_source inp3 50
vn3 n3_dc 0 {vcm}
bn3 n3_source n3_dc v=-0.5*max(-0.05,min(0.05,v(rise)*(time-v(cross3))))
rn3 n3_source inn3 50
vcross3 cross3 0 0.75n
vp4 p4_dc 0 {vcm}
bp4 p4_source p4_dc v=0.5*max(-0.05,min(0.05,v(fall)*(time-v(cross4))))
rp4 p4_source inp4 50
vn4 n4_dc 0 {vcm}
bn4 n4_source n4_dc v=-0.5*max(-0.05,min(0.05,v(fall)*(time-v(cross4))))
rn4 n4_source inn4 50
vcross4 cross4 0 0.75n
vp5 p5_dc 0 {vcm}
bp5 p5_source p5_dc v=0.5*max(-0.05,min(0.05,v(rise)*(time-v(cross5))))
rp5 p5_source inp5 50
vn5 n5_dc 0 {vcm}
bn5 n5_source n5_dc v=-0.5*max(-0.05,min(0.05,v(rise)*(time-v(cross5))))
rn5 n5_source inn5 50
vcross5 cross5 0 0.75n
vp6 p6_dc 0 {vcm}
bp6 p6_source p6_dc v=0.5*max(-0.05,min(0.05,v(fall)*(time-v(cross6))))
rp6 p6_source inp6 50
vn6 n6_dc 0 {vcm}
bn6 n6_source n6_dc v=-0.5*max(-0.05,min(0.05,v(fall)*(time-v(cross6))))
rn6 n6_source inn6 50
vcross6 cross6 0 0.75n
vp7 p7_dc 0 {vcm}
bp7 p7_source p7_dc v=0.5*max(-0.05,min(0.05,v(rise)*(time-v(cross7))))
rp7 p7_source inp7 50
vn7 n7_dc 0 {vcm}
bn7 n7_source n7_dc v=-0.5*max(-0.05,min(0.05,v(rise)*(time-v(cross7))))
rn7 n7_source inn7 50
vcross7 cross7 0 0.75n
vp8 p8_dc 0 {vcm}
bp8 p8_source p8_dc v=0.5*max(-0.05,min(0.05,v(fall)*(time-v(cross8))))
rp8 p8_source inp8 50
vn8 n8_dc 0 {vcm}
bn8 n8_source n8_dc v=-0.5*max(-0.05,min(0.05,v(fall)*(time-v(cross8))))
rn8 n8_source inn8 50
vcross8 cross8 0 0.75n
vp9 p9_dc 0 {vcm}
bp9 p9_source p9_dc v=0.5*max(-0.05,min(0.05,v(rise)*(time-v(cross9))))
rp9 p9_source inp9 50
vn9 n9_dc 0 {vcm}
bn9 n9_source n9_dc v=-0.5*max(-0.05,min(0.05,v(rise)*(time-v(cross9))))
rn9 n9_source inn9 50
vcross9 cross9 0 0.75n
vp10 p10_dc 0 {vcm}
bp10 p10_source p10_dc v=0.5*max(-0.05,min(0.05,v(fall)*(time-v(cross10))))
rp10 p10_source inp10 50
vn10 n10_dc 0 {vcm}
bn10 n10_source n10_dc v=-0.5*max(-0.05,min(0.05,v(fall)*(time-v(cross10))))
rn10 n10_source inn10 50
vcross10 cross10 0 0.75n
vp11 p11_dc 0 {vcm}
bp11 p11_source p11_dc v=0.5*max(-0.05,min(0.05,v(rise)*(time-v(cross11))))
rp11 p11_source inp11 50
vn11 n11_dc 0 {vcm}
bn11 n11_source n11_dc v=-0.5*max(-0.05,min(0.05,v(rise)*(time-v(cross11))))
rn11 n11_source inn11 50
vcross11 cross11 0 0.75n
vp12 p12_dc 0 {vcm}
bp12 p12_source p12_dc v=0.5*max(-0.05,min(0.05,v(fall)*(time-v(cross12))))
rp12 p12_source inp12 50
vn12 n12_dc 0 {vcm}
bn12 n12_source n12_dc v=-0.5*max(-0.05,min(0.05,v(fall)*(time-v(cross12))))
rn12 n12_source inn12 50
vcross12 cross12 0 0.75n
vp13 p13_dc 0 {vcm}
bp13 p13_source p13_dc v=0.5*max(-0.05,min(0.05,v(rise)*(time-v(cross13))))
rp13 p13_source inp13 50
vn13 n13_dc 0 {vcm}
bn13 n13_source n13_dc v=-0.5*max(-0.05,min(0.05,v(rise)*(time-v(cross13))))
rn13 n13_source inn13 50
vcross13 cross13 0 0.75n
vp14 p14_dc 0 {vcm}
bp14 p14_source p14_dc v=0.5*max(-0.05,min(0.05,v(fall)*(time-v(cross14))))
rp14 p14_source inp14 50
vn14 n14_dc 0 {vcm}
bn14 n14_source n14_dc v=-0.5*max(-0.05,min(0.05,v(fall)*(time-v(cross14))))
rn14 n14_source inn14 50
vcross14 cross14 0 0.75n
vp15 p15_dc 0 {vcm}
bp15 p15_source p15_dc v=0.5*max(-0.05,min(0.05,v(rise)*(time-v(cross15))))
rp15 p15_source inp15 50
vn15 n15_dc 0 {vcm}
bn15 n15_source n15_dc v=-0.5*max(-0.05,min(0.05,v(rise)*(time-v(cross15))))
rn15 n15_source inn15 50
vcross15 cross15 0 0.75n
vp16 p16_dc 0 {vcm}
bp16 p16_source p16_dc v=0.5*max(-0.05,min(0.05,v(fall)*(time-v(cross16))))
rp16 p16_source inp16 50
vn16 n16_dc 0 {vcm}
bn16 n16_source n16_dc v=-0.5*max(-0.05,min(0.05,v(fall)*(time-v(cross16))))
rn16 n16_source inn16 50
vcross16 cross16 0 0.75n
vp17 p17_dc 0 {vcm}
bp17 p17_source p17_dc v=0.5*max(-0.05,min(0.05,v(rise)*(time-v(cross17))))
rp17 p17_source inp17 50
vn17 n17_dc 0 {vcm}
bn17 n17_source n17_dc v=-0.5*max(-0.05,min(0.05,v(rise)*(time-v(cross17))))
rn17 n17_source inn17 50
vcross17 cross17 0 0.75n
vp18 p18_dc 0 {vcm}
bp18 p18_source p18_dc v=0.5*max(-0.05,min(0.05,v(fall)*(time-v(cross18))))
rp18 p18_source inp18 50
vn18 n18_dc 0 {vcm}
bn18 n18_source n18_dc v=-0.5*max(-0.05,min(0.05,v(fall)*(time-v(cross18))))
rn18 n18_source inn18 50
vcross18 cross18 0 0.75n
vp19 p19_dc 0 {vcm}
bp19 p19_source p19_dc v=0.5*max(-0.05,min(0.05,v(rise)*(time-v(cross19))))
rp19 p19_source inp19 50
vn19 n19_dc 0 {vcm}
bn19 n19_source n19_dc v=-0.5*max(-0.05,min(0.05,v(rise)*(time-v(cross19))))
rn19 n19_source inn19 50
vcross19 cross19 0 0.75n
vp20 p20_dc 0 {vcm}
bp20 p20_source p20_dc v=0.5*max(-0.05,min(0.05,v(fall)*(time-v(cross20))))
rp20 p20_source inp20 50
vn20 n20_dc 0 {vcm}
bn20 n20_source n20_dc v=-0.5*max(-0.05,min(0.05,v(fall)*(time-v(cross20))))
rn20 n20_source inn20 50
vcross20 cross20 0 0.75n
vp21 p21_dc 0 {vcm}
bp21 p21_source p21_dc v=0.5*max(-0.05,min(0.05,v(rise)*(time-v(cross21))))
rp21 p21_source inp21 50
vn21 n21_dc 0 {vcm}
bn21 n21_source n21_dc v=-0.5*max(-0.05,min(0.05,v(rise)*(time-v(cross21))))
rn21 n21_source inn21 50
vcross21 cross21 0 0.75n
vp22 p22_dc 0 {vcm}
bp22 p22_source p22_dc v=0.5*max(-0.05,min(0.05,v(fall)*(time-v(cross22))))
rp22 p22_source inp22 50
vn22 n22_dc 0 {vcm}
bn22 n22_source n22_dc v=-0.5*max(-0.05,min(0.05,v(fall)*(time-v(cross22))))
rn22 n22_source inn22 50
vcross22 cross22 0 0.75n
vp23 p23_dc 0 {vcm}
bp23 p23_source p23_dc v=0.5*max(-0.05,min(0.05,v(rise)*(time-v(cross23))))
rp23 p23_source inp23 50
vn23 n23_dc 0 {vcm}
bn23 n23_source n23_dc v=-0.5*max(-0.05,min(0.05,v(rise)*(time-v(cross23))))
rn23 n23_source inn23 50
vcross23 cross23 0 0.75n
vp24 p24_dc 0 {vcm}
bp24 p24_source p24_dc v=0.5*max(-0.05,min(0.05,v(fall)*(time-v(cross24))))
rp24 p24_source inp24 50
vn24 n24_dc 0 {vcm}
bn24 n24_source n24_dc v=-0.5*max(-0.05,min(0.05,v(fall)*(time-v(cross24))))
rn24 n24_source inn24 50
vcross24 cross24 0 0.75n
vp25 p25_dc 0 {vcm}
bp25 p25_source p25_dc v=0.5*max(-0.05,min(0.05,v(rise)*(time-v(cross25))))
rp25 p25_source inp25 50
vn25 n25_dc 0 {vcm}
bn25 n25_source n25_dc v=-0.5*max(-0.05,min(0.05,v(rise)*(time-v(cross25))))
rn25 n25_source inn25 50
vcross25 cross25 0 0.75n
vp26 p26_dc 0 {vcm}
bp26 p26_source p26_dc v=0.5*max(-0.05,min(0.05,v(fall)*(time-v(cross26))))
rp26 p26_source inp26 50
vn26 n26_dc 0 {vcm}
bn26 n26_source n26_dc v=-0.5*max(-0.05,min(0.05,v(fall)*(time-v(cross26))))
rn26 n26_source inn26 50
vcross26 cross26 0 0.75n
vp27 p27_dc 0 {vcm}
bp27 p27_source p27_dc v=0.5*max(-0.05,min(0.05,v(rise)*(time-v(cross27))))
rp27 p27_source inp27 50
vn27 n27_dc 0 {vcm}
bn27 n27_source n27_dc v=-0.5*max(-0.05,min(0.05,v(rise)*(time-v(cross27))))
rn27 n27_source inn27 50
vcross27 cross27 0 0.75n
vp28 p28_dc 0 {vcm}
bp28 p28_source p28_dc v=0.5*max(-0.05,min(0.05,v(fall)*(time-v(cross28))))
rp28 p28_source inp28 50
vn28 n28_dc 0 {vcm}
bn28 n28_source n28_dc v=-0.5*max(-0.05,min(0.05,v(fall)*(time-v(cross28))))
rn28 n28_source inn28 50
vcross28 cross28 0 0.75n
vp29 p29_dc 0 {vcm}
bp29 p29_source p29_dc v=0.5*max(-0.05,min(0.05,v(rise)*(time-v(cross29))))
rp29 p29_source inp29 50
vn29 n29_dc 0 {vcm}
bn29 n29_source n29_dc v=-0.5*max(-0.05,min(0.05,v(rise)*(time-v(cross29))))
rn29 n29_source inn29 50
vcross29 cross29 0 0.75n
vp30 p30_dc 0 {vcm}
bp30 p30_source p30_dc v=0.5*max(-0.05,min(0.05,v(fall)*(time-v(cross30))))
rp30 p30_source inp30 50
vn30 n30_dc 0 {vcm}
bn30 n30_source n30_dc v=-0.5*max(-0.05,min(0.05,v(fall)*(time-v(cross30))))
rn30 n30_source inn30 50
vcross30 cross30 0 0.75n
vp31 p31_dc 0 {vcm}
bp31 p31_source p31_dc v=0.5*max(-0.05,min(0.05,v(rise)*(time-v(cross31))))
rp31 p31_source inp31 50
vn31 n31_dc 0 {vcm}
bn31 n31_source n31_dc v=-0.5*max(-0.05,min(0.05,v(rise)*(time-v(cross31))))
rn31 n31_source inn31 50
vcross31 cross31 0 0.75n

* comparator bank, clock driver and correction cells

xbank dvdd vss clk
+ inp1 inp2 inp3 inp4 inp5 inp6 inp7 inp8 inp9 inp10 inp11 inp12 inp13 inp14 inp15 inp16 inp17 inp18 inp19 inp20 inp21 inp22 inp23 inp24 inp25 inp26 inp27 inp28 inp29 inp30 inp31
+ inn1 inn2 inn3 inn4 inn5 inn6 inn7 inn8 inn9 inn10 inn11 inn12 inn13 inn14 inn15 inn16 inn17 inn18 inn19 inn20 inn21 inn22 inn23 inn24 inn25 inn26 inn27 inn28 inn29 inn30 inn31
+ onehot1 onehot2 onehot3 onehot4 onehot5 onehot6 onehot7 onehot8 onehot9 onehot10 onehot11 onehot12 onehot13 onehot14 onehot15 onehot16 onehot17 onehot18 onehot19 onehot20 onehot21 onehot22 onehot23 onehot24 onehot25 onehot26 onehot27 onehot28 onehot29 onehot30 onehot31
+ clk_encode comparator_bank
.options num_threads=1

.control
shell rm -f comparator_offset.txt comparator_aperture.txt clock_edges.txt
set all = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 )
foreach k $all
  save v(xbank.t$k) v(xbank.tb$k)
end
save v(clk) v(xbank.clk_sample) v(dvdd)

* search each offset in twelve halving steps
* Each input source holds its comparator's present estimate, because vectors do not outlive the plot of their transient.
set step = 20.48m
repeat 12
  tran 20p 2.2n
  let last = length(time) - 1
  foreach k $all
    let positive = @vp$k[dc]
    let negative = @vn$k[dc]
    let high = v(xbank.t$k)[last] gt v(xbank.tb$k)[last]
    let estimate = positive - negative - $step*(2*high - 1)
    let positive = (positive + negative + estimate)/2
    let negative = positive - estimate
    alter vp$k $&positive
    alter vn$k $&negative
  end

  * keep the clock edges of the last transient
  let level = v(dvdd)[0]/2
  meas tran clock_edge when v(clk)=$&level rise=1
  meas tran sample_edge when v(xbank.clk_sample)=$&level rise=1
  echo $&clock_edge $&sample_edge > clock_edges.txt
  let start = sample_edge + 40p
  set start = "$&start"
  let half = $step/2
  set step = "$&half"
  destroy all
end
echo model: offsets decided to $step V

* write each trip point in mV
foreach k $all
  let positive = @vp$k[dc]
  let negative = @vn$k[dc]
  let offset = (positive - negative)*1000
  echo $k $&offset >> comparator_offset.txt
end

* search the instant at which each comparator samples a 1 V/ns ramp, six halving steps from 40 ps after clk_sample
alter vrise 1e9
alter vfall -1e9
foreach k $all
  alter vcross$k $start
end
set step = 40p
repeat 6
  tran 20p 2.2n
  let last = length(time) - 1
  foreach k $all
    let cross = @vcross$k[dc]
    let high = v(xbank.t$k)[last] gt v(xbank.tb$k)[last]
    let direction = 1 - 2*(($k - 1) - 2*floor(($k - 1)/2))
    let cross = cross + $step*(2*high - 1)*direction
    alter vcross$k $&cross
  end
  let half = $step/2
  set step = "$&half"
  destroy all
end
echo model: sampling instants decided to $step s

* write each sampling instant in s
foreach k $all
  let cross = @vcross$k[dc]
  echo $k $&cross >> comparator_aperture.txt
end
.endc

.end
