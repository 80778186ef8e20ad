teaflash noise estimate from .noise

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

* differential input at 1.1 V common mode, held at threshold 16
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


* comparator input pair and tail at the start of integration
* The drains are held 0.2 V below the supply through noiseless loads, so that only the pair and its tail add noise.
.param vcm_comparator=1.35
vpaircm paircm 0 {vcm_comparator}
vpair pairdiff 0 dc 0 ac 1
epairp pairp paircm pairdiff 0 0.5
epairn pairn paircm pairdiff 0 -0.5
vdrain drainsupply 0 {vdd - 0.2}
rloadp drainsupply drainp 1k noisy=0
rloadn drainsupply drainn 1k noisy=0
xpair1 drainp pairp pairtail 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1
xpair2 drainn pairn pairtail 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1
xpairtail pairtail dvdd 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1

* one comparator clocked once, for its integration time
* The clock rises 0.2 ns in, because the transient starts from the operating point and has nothing to settle.
vclk clk_source 0 pulse(0 {vdd} 0.2n 100p 100p 2.4n 5n)
rclk clk_source clk 50
xtimed dvdd 0 clk paircm paircm timed_t timed_tb comparator

.option num_threads=1

* Skip the operating point's direct Newton attempt, because it fails in every analysis here
* and the dynamic gmin stepping that follows starts from zero anyway.
.option noopiter

* KLU has no noise analysis, so this deck solves with the sparse solver.
.option sparse

.csparam supply={vdd}

.control
* read the frontend's gain at threshold 16
ac lin 1 1e3 1e3
let gain = mag(v(outp16) - v(outn16))
set gain = "$&gain"

* integrate the frontend's output noise and refer it to the input
noise v(outp16, outn16) vdiff dec 20 1e3 1e10
let frontend = 1e6*onoise_total/$gain
set frontend = "$&frontend"

* take the comparator pair's white noise density at 100 MHz
* Sweep two points, because setplot previous finds no spectrum after a one-point noise analysis.
noise v(drainp, drainn) vpair lin 2 100e6 200e6
setplot previous
let density = inoise_spectrum[0]
let at = frequency[0]
set density = "$&density"
echo pair density read at $&at Hz

* time the integration until the drains have fallen by a pfet threshold
tran 2p 0.8n
let half = supply/2
let fallen = supply - 0.45
meas tran integration trig v(clk) val=half rise=1 targ v(xtimed.xstrongarm.drain_p) val=fallen fall=1
set integration = "$&integration"

* estimate the comparator noise over the integration window, also referred to the converter input
setplot const
let gain_dc = $gain
let frontend_noise_uv = $frontend
let comparator_noise_uv = 1e6*$density/sqrt(2*$integration)
let comparator_input_noise_uv = comparator_noise_uv/gain_dc
let total_noise_uv = sqrt(frontend_noise_uv^2 + comparator_input_noise_uv^2)
let integration_ps = 1e12*$integration
print gain_dc
print frontend_noise_uv
print comparator_noise_uv
print integration_ps
print comparator_input_noise_uv
print total_noise_uv
.endc

.end
