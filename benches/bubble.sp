teaflash bubble correction and encoder

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/comparator.spice
.include ../spice/correction.spice
.include ../build/netlist/clock_driver.spice
.include ../build/netlist/encoder.spice

.param vdd=1.8
.param vcm=1.35
.param swing=50m
.param duty=0.5
.csparam high={vcm+swing}
.csparam low={vcm-swing}

* feed the supplies
vdvdd dvdd 0 {vdd}
vvss vss 0 0

* drive the clock and reset through 50 Ohm with 100 ps edges
vclk clk_source 0 pulse(0 {vdd} 2.5n 100p 100p {duty*5.0n-100p} 5.0n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 1n 0 1.1n {vdd})
rrst rst_source rst_n 50

xclock dvdd vss clk clk_sample clk_correct clk_encode clock_driver

* The word sequence of each input is written into its source by the control section below.
.subckt driven_comparator dvdd vss clk reference t tb
vin source 0 pwl(0 {vcm-swing})
rinp source inp 50
rinn reference inn 50
xcomparator dvdd vss clk inp inn t tb comparator
.ends driven_comparator

* set each comparator 50 mV above or below its reference
vreference reference 0 {vcm}
xinput1 dvdd vss clk_sample reference t1 tb1 driven_comparator
xinput2 dvdd vss clk_sample reference t2 tb2 driven_comparator
xinput3 dvdd vss clk_sample reference t3 tb3 driven_comparator
xinput4 dvdd vss clk_sample reference t4 tb4 driven_comparator
xinput5 dvdd vss clk_sample reference t5 tb5 driven_comparator
xinput6 dvdd vss clk_sample reference t6 tb6 driven_comparator
xinput7 dvdd vss clk_sample reference t7 tb7 driven_comparator
xinput8 dvdd vss clk_sample reference t8 tb8 driven_comparator
xinput9 dvdd vss clk_sample reference t9 tb9 driven_comparator
xinput10 dvdd vss clk_sample reference t10 tb10 driven_comparator
xinput11 dvdd vss clk_sample reference t11 tb11 driven_comparator
xinput12 dvdd vss clk_sample reference t12 tb12 driven_comparator
xinput13 dvdd vss clk_sample reference t13 tb13 driven_comparator
xinput14 dvdd vss clk_sample reference t14 tb14 driven_comparator
xinput15 dvdd vss clk_sample reference t15 tb15 driven_comparator
xinput16 dvdd vss clk_sample reference t16 tb16 driven_comparator
xinput17 dvdd vss clk_sample reference t17 tb17 driven_comparator
xinput18 dvdd vss clk_sample reference t18 tb18 driven_comparator
xinput19 dvdd vss clk_sample reference t19 tb19 driven_comparator
xinput20 dvdd vss clk_sample reference t20 tb20 driven_comparator
xinput21 dvdd vss clk_sample reference t21 tb21 driven_comparator
xinput22 dvdd vss clk_sample reference t22 tb22 driven_comparator
xinput23 dvdd vss clk_sample reference t23 tb23 driven_comparator
xinput24 dvdd vss clk_sample reference t24 tb24 driven_comparator
xinput25 dvdd vss clk_sample reference t25 tb25 driven_comparator
xinput26 dvdd vss clk_sample reference t26 tb26 driven_comparator
xinput27 dvdd vss clk_sample reference t27 tb27 driven_comparator
xinput28 dvdd vss clk_sample reference t28 tb28 driven_comparator
xinput29 dvdd vss clk_sample reference t29 tb29 driven_comparator
xinput30 dvdd vss clk_sample reference t30 tb30 driven_comparator
xinput31 dvdd vss clk_sample reference t31 tb31 driven_comparator

* resolve the words through correction and encoder
xcorrection dvdd vss clk_correct
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31
+ onehot1 onehot2 onehot3 onehot4 onehot5 onehot6 onehot7 onehot8 onehot9 onehot10 onehot11 onehot12 onehot13 onehot14 onehot15 onehot16 onehot17 onehot18 onehot19 onehot20 onehot21 onehot22 onehot23 onehot24 onehot25 onehot26 onehot27 onehot28 onehot29 onehot30 onehot31
+ correction

xencoder dvdd vss clk_encode rst_n onehot1 onehot2 onehot3 onehot4 onehot5 onehot6 onehot7 onehot8 onehot9 onehot10 onehot11 onehot12 onehot13 onehot14 onehot15 onehot16 onehot17 onehot18 onehot19 onehot20 onehot21 onehot22 onehot23 onehot24 onehot25 onehot26 onehot27 onehot28 onehot29 onehot30 onehot31
+ code0 code1 code2 code3 code4 encoder

.options num_threads=1
.tran 50p 208.5n 0 0.5n

.control
* Words 0 and 1 are all zeros, words 2 to 31 carry a single bubble at position 1 to 30,
* and the last ten are the thermometer codes listed here.
compose last_words values 31 0 16 15 1 30 5 31 31 0
let words = 42

* write the word sequence of each comparator into its source
let k = 1
while k <= 31
  let wave = vector(2 + 4*(words - 1))
  let wave[1] = low
  let n = 1
  while n < words
    let ones = 0
    if n >= 32
      if k <= last_words[n - 32]
        let ones = 1
      end
    end
    if n >= 2 & n < 32
      if k < n - 1 | k = n
        let ones = 1
      end
    end

    * change a quarter period after each rising edge, in 100 ps
    let change = 2.5n + 5n*(n - 1) + 1.25n
    let point = 4*n - 2
    let wave[point] = change
    let wave[point + 1] = wave[point - 1]
    let wave[point + 2] = change + 0.1n
    let wave[point + 3] = low
    if ones = 1
      let wave[point + 3] = high
    end
    let n = n + 1
  end
  alter @v.xinput{$&k}.vin[pwl] = wave
  let k = k + 1
end

* save the clock, the code and every comparator output
save v(clk) v(code0) v(code1) v(code2) v(code3) v(code4) v(clk_correct) v(onehot21) v(dvdd)
set columns = ( v(clk) v(code0) v(code1) v(code2) v(code3) v(code4) )
let k = 1
while k <= 31
  save v(t{$&k})
  set columns = ( $columns v(t{$&k}) )
  let k = k + 1
end

run

* Time the correction cell from its clock edge at onehot21, whose Gray code 11111 loads it
* with all five encoder trees, as it rises for word 23 and falls for word 24. The measures
* stay in this section, because a .meas line makes batch ngspice run the transient twice.
let half = v(dvdd)[0]/2
meas tran correction_rise trig v(clk_correct) val=$&half td=118.5n rise=1 targ v(onehot21) val=$&half td=118.5n rise=1
meas tran correction_fall trig v(clk_correct) val=$&half td=123.5n rise=1 targ v(onehot21) val=$&half td=123.5n fall=1
let correction_delay_ps = correction_rise*1e12
if correction_fall > correction_rise
  let correction_delay_ps = correction_fall*1e12
end
print correction_delay_ps

linearize
set wr_singlescale
set wr_vecnames
wrdata bubble.txt $columns
.endc

.end
