teaflash noise estimate from .noise

.include ../build/netlist/ladder.spice
.include ../spice/frontend.spice
.include ../spice/comparator.spice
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

* comparator loads, clock held low
vdvdd dvdd 0 {vdd}
xcmp1 dvdd 0 0 outp1 outn1 t1 tb1 comparator
xcmp2 dvdd 0 0 outp2 outn2 t2 tb2 comparator
xcmp3 dvdd 0 0 outp3 outn3 t3 tb3 comparator
xcmp4 dvdd 0 0 outp4 outn4 t4 tb4 comparator
xcmp5 dvdd 0 0 outp5 outn5 t5 tb5 comparator
xcmp6 dvdd 0 0 outp6 outn6 t6 tb6 comparator
xcmp7 dvdd 0 0 outp7 outn7 t7 tb7 comparator
xcmp8 dvdd 0 0 outp8 outn8 t8 tb8 comparator
xcmp9 dvdd 0 0 outp9 outn9 t9 tb9 comparator
xcmp10 dvdd 0 0 outp10 outn10 t10 tb10 comparator
xcmp11 dvdd 0 0 outp11 outn11 t11 tb11 comparator
xcmp12 dvdd 0 0 outp12 outn12 t12 tb12 comparator
xcmp13 dvdd 0 0 outp13 outn13 t13 tb13 comparator
xcmp14 dvdd 0 0 outp14 outn14 t14 tb14 comparator
xcmp15 dvdd 0 0 outp15 outn15 t15 tb15 comparator
xcmp16 dvdd 0 0 outp16 outn16 t16 tb16 comparator
xcmp17 dvdd 0 0 outp17 outn17 t17 tb17 comparator
xcmp18 dvdd 0 0 outp18 outn18 t18 tb18 comparator
xcmp19 dvdd 0 0 outp19 outn19 t19 tb19 comparator
xcmp20 dvdd 0 0 outp20 outn20 t20 tb20 comparator
xcmp21 dvdd 0 0 outp21 outn21 t21 tb21 comparator
xcmp22 dvdd 0 0 outp22 outn22 t22 tb22 comparator
xcmp23 dvdd 0 0 outp23 outn23 t23 tb23 comparator
xcmp24 dvdd 0 0 outp24 outn24 t24 tb24 comparator
xcmp25 dvdd 0 0 outp25 outn25 t25 tb25 comparator
xcmp26 dvdd 0 0 outp26 outn26 t26 tb26 comparator
xcmp27 dvdd 0 0 outp27 outn27 t27 tb27 comparator
xcmp28 dvdd 0 0 outp28 outn28 t28 tb28 comparator
xcmp29 dvdd 0 0 outp29 outn29 t29 tb29 comparator
xcmp30 dvdd 0 0 outp30 outn30 t30 tb30 comparator
xcmp31 dvdd 0 0 outp31 outn31 t31 tb31 comparator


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
vclk clk_source 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
rclk clk_source clk 50
xtimed dvdd 0 clk paircm paircm timed_t timed_tb comparator

.option num_threads=1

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
noise v(drainp, drainn) vpair dec 20 1e6 1e10
setplot previous
let density = inoise_spectrum[40]
let at = frequency[40]
set density = "$&density"
echo pair density read at $&at Hz

* time the integration until the drains have fallen by a pfet threshold
tran 2p 4n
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
