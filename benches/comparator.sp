teaflash comparator offset and decision time

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/comparator_bank.spice

.param vdd=1.8
.param vcm=1.35
.param hold=50m
.param rsource=4k

* feed the supplies
vdvdd dvdd 0 {vdd}
vvss vss 0 0

* drive the bank's clock through 50 Ohm, rising edges at 0.5 ns and every 5 ns after
vclk clk_source 0 pulse(0 {vdd} 0.5n 100p 100p 2.4n 5n)
rclk clk_source clk 50

* The swing is zero during the search. The decision run sets it to 1 mV, and the pattern then gives
* -1, -1, +1 and -1 mV about each searched comparator's offset at the edges at 0.5, 5.5, 10.5 and 15.5 ns.
vswing swing 0 0
vpattern pattern 0 pwl(0 -1 9n -1 9.1n 1 14n 1 14.1n -1)
bdiff diff 0 v=v(swing)*v(pattern)

* drive columns 1, 16 and 31 through the frontend's output resistance
* Each DC pair holds its comparator's present estimate of the offset, centred on vcm.
vp1 p1_dc 0 {vcm}
ep1 p1_source p1_dc diff 0 0.5
rp1 p1_source inp1 {rsource}
vn1 n1_dc 0 {vcm}
en1 n1_source n1_dc diff 0 -0.5
rn1 n1_source inn1 {rsource}
vp16 p16_dc 0 {vcm}
ep16 p16_source p16_dc diff 0 0.5
rp16 p16_source inp16 {rsource}
vn16 n16_dc 0 {vcm}
en16 n16_source n16_dc diff 0 -0.5
rn16 n16_source inn16 {rsource}
vp31 p31_dc 0 {vcm}
ep31 p31_source p31_dc diff 0 0.5
rp31 p31_source inp31 {rsource}
vn31 n31_dc 0 {vcm}
en31 n31_source n31_dc diff 0 -0.5
rn31 n31_source inn31 {rsource}

* hold columns 2 to 15 above their thresholds and 17 to 30 below
vabove above 0 {vcm + hold/2}
vbelow below 0 {vcm - hold/2}
rholdp2 above inp2 {rsource}
rholdn2 below inn2 {rsource}
rholdp3 above inp3 {rsource}
rholdn3 below inn3 {rsource}
rholdp4 above inp4 {rsource}
rholdn4 below inn4 {rsource}
rholdp5 above inp5 {rsource}
rholdn5 below inn5 {rsource}
rholdp6 above inp6 {rsource}
rholdn6 below inn6 {rsource}
rholdp7 above inp7 {rsource}
rholdn7 below inn7 {rsource}
rholdp8 above inp8 {rsource}
rholdn8 below inn8 {rsource}
rholdp9 above inp9 {rsource}
rholdn9 below inn9 {rsource}
rholdp10 above inp10 {rsource}
rholdn10 below inn10 {rsource}
rholdp11 above inp11 {rsource}
rholdn11 below inn11 {rsource}
rholdp12 above inp12 {rsource}
rholdn12 below inn12 {rsource}
rholdp13 above inp13 {rsource}
rholdn13 below inn13 {rsource}
rholdp14 above inp14 {rsource}
rholdn14 below inn14 {rsource}
rholdp15 above inp15 {rsource}
rholdn15 below inn15 {rsource}
rholdp17 below inp17 {rsource}
rholdn17 above inn17 {rsource}
rholdp18 below inp18 {rsource}
rholdn18 above inn18 {rsource}
rholdp19 below inp19 {rsource}
rholdn19 above inn19 {rsource}
rholdp20 below inp20 {rsource}
rholdn20 above inn20 {rsource}
rholdp21 below inp21 {rsource}
rholdn21 above inn21 {rsource}
rholdp22 below inp22 {rsource}
rholdn22 above inn22 {rsource}
rholdp23 below inp23 {rsource}
rholdn23 above inn23 {rsource}
rholdp24 below inp24 {rsource}
rholdn24 above inn24 {rsource}
rholdp25 below inp25 {rsource}
rholdn25 above inn25 {rsource}
rholdp26 below inp26 {rsource}
rholdn26 above inn26 {rsource}
rholdp27 below inp27 {rsource}
rholdn27 above inn27 {rsource}
rholdp28 below inp28 {rsource}
rholdn28 above inn28 {rsource}
rholdp29 below inp29 {rsource}
rholdn29 above inn29 {rsource}
rholdp30 below inp30 {rsource}
rholdn30 above inn30 {rsource}

xbank dvdd vss clk
+ inp1 inp2 inp3 inp4 inp5 inp6 inp7 inp8 inp9 inp10 inp11 inp12 inp13 inp14 inp15 inp16 inp17 inp18 inp19 inp20 inp21 inp22 inp23 inp24 inp25 inp26 inp27 inp28 inp29 inp30 inp31
+ inn1 inn2 inn3 inn4 inn5 inn6 inn7 inn8 inn9 inn10 inn11 inn12 inn13 inn14 inn15 inn16 inn17 inn18 inn19 inn20 inn21 inn22 inn23 inn24 inn25 inn26 inn27 inn28 inn29 inn30 inn31
+ onehot1 onehot2 onehot3 onehot4 onehot5 onehot6 onehot7 onehot8 onehot9 onehot10 onehot11 onehot12 onehot13 onehot14 onehot15 onehot16 onehot17 onehot18 onehot19 onehot20 onehot21 onehot22 onehot23 onehot24 onehot25 onehot26 onehot27 onehot28 onehot29 onehot30 onehot31
+ clk_encode comparator_bank

.options num_threads=1

.control
set searched = ( 1 16 31 )
save v(xbank.clk_sample) v(dvdd)
foreach k $searched
  save v(xbank.t$k) v(xbank.tb$k)
end

* search the three offsets at once in eleven halving steps
* The offset is the differential input inp - inn at which the decision flips, t high above it.
* Each step clocks twice and reads the second decision, because a comparator leaving an operating
* point decided 2 to 5 mV lower than one clocked every 5 ns in hand runs on the extracted bank at typical.
* Vectors do not outlive the plot of their transient, so each DC pair holds its estimate.
set step = 20.48m
repeat 11
  tran 20p 7n
  let last = length(time) - 1
  foreach k $searched
    let positive = @vp$k[dc]
    let negative = @vn$k[dc]
    let high = v(xbank.t$k)[last] gt v(xbank.tb$k)[last]
    let estimate = positive - negative - $step*(2*high - 1)
    let positive = (positive + negative + estimate)/2
    let negative = positive - estimate
    alter vp$k $&positive
    alter vn$k $&negative
  end
  set resolution = "$step"
  let half = $step/2
  set step = "$&half"
  destroy all
end
echo offsets found to within $resolution V

* print the offsets and their mean in mV
let offset1_mv = (@vp1[dc] - @vn1[dc])*1000
let offset16_mv = (@vp16[dc] - @vn16[dc])*1000
let offset31_mv = (@vp31[dc] - @vn31[dc])*1000
let systematic_offset_mv = (offset1_mv + offset16_mv + offset31_mv)/3
print offset1_mv
print offset16_mv
print offset31_mv
print systematic_offset_mv

* time +1 mV after -1 mV and -1 mV after +1 mV about each offset, after a warm-up edge
alter vswing 1m
tran 20p 17.5n
let level = v(dvdd)[0]/2
meas tran up_t1 trig v(xbank.clk_sample) val=$&level td=10n rise=1 targ v(xbank.t1) val=$&level td=10n rise=1
meas tran up_tb1 trig v(xbank.clk_sample) val=$&level td=10n rise=1 targ v(xbank.tb1) val=$&level td=10n fall=1
meas tran down_t1 trig v(xbank.clk_sample) val=$&level td=15n rise=1 targ v(xbank.t1) val=$&level td=15n fall=1
meas tran down_tb1 trig v(xbank.clk_sample) val=$&level td=15n rise=1 targ v(xbank.tb1) val=$&level td=15n rise=1
meas tran up_t16 trig v(xbank.clk_sample) val=$&level td=10n rise=1 targ v(xbank.t16) val=$&level td=10n rise=1
meas tran up_tb16 trig v(xbank.clk_sample) val=$&level td=10n rise=1 targ v(xbank.tb16) val=$&level td=10n fall=1
meas tran down_t16 trig v(xbank.clk_sample) val=$&level td=15n rise=1 targ v(xbank.t16) val=$&level td=15n fall=1
meas tran down_tb16 trig v(xbank.clk_sample) val=$&level td=15n rise=1 targ v(xbank.tb16) val=$&level td=15n rise=1
meas tran up_t31 trig v(xbank.clk_sample) val=$&level td=10n rise=1 targ v(xbank.t31) val=$&level td=10n rise=1
meas tran up_tb31 trig v(xbank.clk_sample) val=$&level td=10n rise=1 targ v(xbank.tb31) val=$&level td=10n fall=1
meas tran down_t31 trig v(xbank.clk_sample) val=$&level td=15n rise=1 targ v(xbank.t31) val=$&level td=15n fall=1
meas tran down_tb31 trig v(xbank.clk_sample) val=$&level td=15n rise=1 targ v(xbank.tb31) val=$&level td=15n rise=1

* print the slowest decision in ns
compose decisions values $&up_t1 $&up_tb1 $&down_t1 $&down_tb1 $&up_t16 $&up_tb16 $&down_t16 $&down_tb16 $&up_t31 $&up_tb31 $&down_t31 $&down_tb31
let decision_ns = vecmax(decisions)*1e9
print decision_ns
.endc

.end
