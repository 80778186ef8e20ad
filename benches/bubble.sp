teaflash bubble correction and encoder

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/comparator_bank.spice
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

* The word sequence of each input is written into its source by the control section below.
.subckt driven_input reference inp inn
vin source 0 pwl(0 {vcm-swing})
rinp source inp 50
rinn reference inn 50
.ends driven_input

* set each column 50 mV above or below its reference
vreference reference 0 {vcm}
xinput1 reference inp1 inn1 driven_input
xinput2 reference inp2 inn2 driven_input
xinput3 reference inp3 inn3 driven_input
xinput4 reference inp4 inn4 driven_input
xinput5 reference inp5 inn5 driven_input
xinput6 reference inp6 inn6 driven_input
xinput7 reference inp7 inn7 driven_input
xinput8 reference inp8 inn8 driven_input
xinput9 reference inp9 inn9 driven_input
xinput10 reference inp10 inn10 driven_input
xinput11 reference inp11 inn11 driven_input
xinput12 reference inp12 inn12 driven_input
xinput13 reference inp13 inn13 driven_input
xinput14 reference inp14 inn14 driven_input
xinput15 reference inp15 inn15 driven_input
xinput16 reference inp16 inn16 driven_input
xinput17 reference inp17 inn17 driven_input
xinput18 reference inp18 inn18 driven_input
xinput19 reference inp19 inn19 driven_input
xinput20 reference inp20 inn20 driven_input
xinput21 reference inp21 inn21 driven_input
xinput22 reference inp22 inn22 driven_input
xinput23 reference inp23 inn23 driven_input
xinput24 reference inp24 inn24 driven_input
xinput25 reference inp25 inn25 driven_input
xinput26 reference inp26 inn26 driven_input
xinput27 reference inp27 inn27 driven_input
xinput28 reference inp28 inn28 driven_input
xinput29 reference inp29 inn29 driven_input
xinput30 reference inp30 inn30 driven_input
xinput31 reference inp31 inn31 driven_input

* resolve the words through the bank and the encoder
xbank dvdd vss clk
+ inp1 inp2 inp3 inp4 inp5 inp6 inp7 inp8 inp9 inp10 inp11 inp12 inp13 inp14 inp15 inp16 inp17 inp18 inp19 inp20 inp21 inp22 inp23 inp24 inp25 inp26 inp27 inp28 inp29 inp30 inp31
+ inn1 inn2 inn3 inn4 inn5 inn6 inn7 inn8 inn9 inn10 inn11 inn12 inn13 inn14 inn15 inn16 inn17 inn18 inn19 inn20 inn21 inn22 inn23 inn24 inn25 inn26 inn27 inn28 inn29 inn30 inn31
+ onehot1 onehot2 onehot3 onehot4 onehot5 onehot6 onehot7 onehot8 onehot9 onehot10 onehot11 onehot12 onehot13 onehot14 onehot15 onehot16 onehot17 onehot18 onehot19 onehot20 onehot21 onehot22 onehot23 onehot24 onehot25 onehot26 onehot27 onehot28 onehot29 onehot30 onehot31
+ clk_encode comparator_bank

xencoder dvdd vss clk_encode rst_n onehot1 onehot2 onehot3 onehot4 onehot5 onehot6 onehot7 onehot8 onehot9 onehot10 onehot11 onehot12 onehot13 onehot14 onehot15 onehot16 onehot17 onehot18 onehot19 onehot20 onehot21 onehot22 onehot23 onehot24 onehot25 onehot26 onehot27 onehot28 onehot29 onehot30 onehot31
+ code0 code1 code2 code3 code4 encoder

.options num_threads=1
.tran 50p 208.5n 0 0.5n

.control
* Words 0 and 1 are all zeros, words 2 to 31 carry a single bubble at position 1 to 30,
* and the last ten are the thermometer codes listed here.
compose last_words values 31 0 16 15 1 30 5 31 31 0
let words = 42

* write the word sequence of each column into its source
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

* save the clock, the code and every comparator output inside the bank
save v(clk) v(code0) v(code1) v(code2) v(code3) v(code4) v(xbank.clk_correct) v(onehot21) v(dvdd)
let k = 1
while k <= 31
  save v(xbank.t{$&k})
  let k = k + 1
end

run

* Time the correction cell from its clock edge at onehot21, whose Gray code 11111 loads it
* with all five encoder trees, as it rises for word 23 and falls for word 24. The measures
* stay in this section, because a .meas line makes batch ngspice run the transient twice.
let half = v(dvdd)[0]/2
meas tran correction_rise trig v(xbank.clk_correct) val=$&half td=118.5n rise=1 targ v(onehot21) val=$&half td=118.5n rise=1
meas tran correction_fall trig v(xbank.clk_correct) val=$&half td=123.5n rise=1 targ v(onehot21) val=$&half td=123.5n fall=1
let correction_delay_ps = correction_rise*1e12
if correction_fall > correction_rise
  let correction_delay_ps = correction_fall*1e12
end
print correction_delay_ps

* write the comparator outputs under their own names
linearize
set columns = ( v(clk) v(code0) v(code1) v(code2) v(code3) v(code4) )
let k = 1
while k <= 31
  let t{$&k} = v(xbank.t{$&k})
  set columns = ( $columns v(t{$&k}) )
  let k = k + 1
end
set wr_singlescale
set wr_vecnames
wrdata bubble.txt $columns
.endc

.end
