v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Bias OTA and tail reference} 0 -340 0 0 0.5 0.5 {}
T {The OTA drives bias_out until the replica load drops two sevenths of avdd.
The loop is closed outside the cell (bias_out to bias_in), so that a testbench can open it.} 0 -290 0 0 0.2 0.2 {}
T {seven 15.3k units,
the drop to target is 2/7 of avdd} -250 100 0 0 0.2 0.2 {}
T {M1, M2: strong inversion slews fast,
long for gain} 60 30 0 0 0.2 0.2 {}
T {M3, M4: current density of M7
so that the mirror balances} 180 -210 0 0 0.2 0.2 {}
T {12 uA tail, 1:1 with the reference} 310 150 0 0 0.2 0.2 {}
T {reference diode} 640 150 0 0 0.2 0.2 {}
T {73k, 12 uA reference} 620 0 0 0 0.2 0.2 {}
T {3.4 pF dominant pole,
set for low-power mode} 420 -210 0 0 0.2 0.2 {}
T {strong inversion keeps gm
and the low-power loop gain low} 780 -130 0 0 0.2 0.2 {}
T {1:1 with every tail} 800 80 0 0 0.2 0.2 {}
N 0 -150 860 -150 {lab=avdd}
N -40 420 860 420 {lab=vss}
N 0 -90 0 -70 {lab=ta}
N 0 -10 0 0 {lab=target}
N 0 0 0 10 {lab=target}
N 0 0 180 0 {lab=target}
N 0 70 0 90 {lab=d1}
N 0 150 0 170 {lab=d2}
N 0 230 0 250 {lab=d3}
N 0 310 0 330 {lab=d4}
N 0 390 0 420 {lab=vss}
N -40 -120 -20 -120 {lab=vss}
N -40 -40 -20 -40 {lab=vss}
N -40 40 -20 40 {lab=vss}
N -40 120 -20 120 {lab=vss}
N -40 200 -20 200 {lab=vss}
N -40 280 -20 280 {lab=vss}
N -40 360 -20 360 {lab=vss}
N -40 -120 -40 420 {lab=vss}
N 200 -100 220 -100 {lab=avdd}
N 200 -150 200 -100 {lab=avdd}
N 220 -150 220 -130 {lab=avdd}
N 340 -150 340 -130 {lab=avdd}
N 340 -100 360 -100 {lab=avdd}
N 360 -150 360 -100 {lab=avdd}
N 260 -100 280 -100 {lab=m}
N 280 -100 300 -100 {lab=m}
N 280 -100 280 -50 {lab=m}
N 220 -50 280 -50 {lab=m}
N 220 -70 220 -50 {lab=m}
N 220 -50 220 -30 {lab=m}
N 340 -70 340 -50 {lab=bias_out}
N 340 -50 340 -30 {lab=bias_out}
N 340 -50 460 -50 {lab=bias_out}
N 460 -70 460 -50 {lab=bias_out}
N 460 -50 520 -50 {lab=bias_out}
N 460 -150 460 -130 {lab=avdd}
N 380 0 420 0 {lab=sense}
N 220 0 240 0 {lab=vss}
N 320 0 340 0 {lab=vss}
N 220 30 220 60 {lab=cs}
N 340 30 340 60 {lab=cs}
N 220 60 280 60 {lab=cs}
N 280 60 340 60 {lab=cs}
N 280 60 280 90 {lab=cs}
N 220 120 240 120 {lab=nref}
N 280 120 300 120 {lab=vss}
N 280 150 280 420 {lab=vss}
N 600 -150 600 -70 {lab=avdd}
N 620 -40 640 -40 {lab=vss}
N 600 -10 600 60 {lab=nref}
N 600 60 600 90 {lab=nref}
N 600 60 660 60 {lab=nref}
N 660 60 660 120 {lab=nref}
N 640 120 660 120 {lab=nref}
N 580 120 600 120 {lab=vss}
N 600 150 600 420 {lab=vss}
N 740 -150 740 -130 {lab=avdd}
N 740 -100 760 -100 {lab=avdd}
N 760 -150 760 -100 {lab=avdd}
N 680 -100 700 -100 {lab=bias_in}
N 740 -70 740 0 {lab=tail}
N 740 0 740 30 {lab=tail}
N 740 0 800 0 {lab=tail}
N 800 0 860 0 {lab=tail}
N 800 0 800 60 {lab=tail}
N 780 60 800 60 {lab=tail}
N 720 60 740 60 {lab=vss}
N 740 90 740 420 {lab=vss}
C {devices/iopin.sym} 860 -150 0 1 {name=p1 lab=avdd}
C {devices/iopin.sym} 860 420 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 420 0 0 1 {name=p3 lab=sense}
C {devices/opin.sym} 520 -50 0 0 {name=p4 lab=bias_out}
C {devices/ipin.sym} 680 -100 0 0 {name=p5 lab=bias_in}
C {devices/opin.sym} 860 0 0 0 {name=p6 lab=tail}
C {devices/lab_wire.sym} 0 -80 0 1 {name=l1 lab=ta}
C {devices/lab_wire.sym} 60 0 0 0 {name=l2 lab=target}
C {devices/lab_wire.sym} 0 80 0 1 {name=l3 lab=d1}
C {devices/lab_wire.sym} 0 160 0 1 {name=l4 lab=d2}
C {devices/lab_wire.sym} 0 240 0 1 {name=l5 lab=d3}
C {devices/lab_wire.sym} 0 320 0 1 {name=l6 lab=d4}
C {devices/lab_wire.sym} 250 -50 0 0 {name=l7 lab=m}
C {devices/lab_wire.sym} 250 60 0 0 {name=l8 lab=cs}
C {devices/lab_wire.sym} 630 60 0 0 {name=l9 lab=nref}
C {devices/lab_pin.sym} 220 120 0 0 {name=l10 lab=nref}
C {devices/lab_pin.sym} 240 0 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 300 120 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 640 -40 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 580 120 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 720 60 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -120 0 0 {name=R1
W=0.69
L=31.42
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 -40 0 0 {name=R2
W=0.69
L=31.42
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 40 0 0 {name=R3
W=0.69
L=31.42
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 120 0 0 {name=R4
W=0.69
L=31.42
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R5
W=0.69
L=31.42
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 280 0 0 {name=R6
W=0.69
L=31.42
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 360 0 0 {name=R7
W=0.69
L=31.42
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1
L=3
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 1 {name=M2
L=3
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -100 0 1 {name=M3
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -100 0 0 {name=M4
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 260 120 0 0 {name=M5
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 620 120 0 1 {name=M6
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 600 -40 0 1 {name=R8
W=0.35
L=70
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -100 0 0 {name=C1 model=cap_mim_m3_1 W=41 L=41 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -100 0 0 {name=M7
L=1
W=12
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 760 60 0 1 {name=M8
L=0.5
W=12
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
