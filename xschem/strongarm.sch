v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator} 0 -400 0 0 0.5 0.5 {}
T {M8, M9: output reset, 2/0.3, their release skew is
offset, and 1 um leaves the outputs short of dvdd
at 200 MHz at slow_cold} 100 -310 0 0 0.2 0.2 {}
T {M6, M7: latch pfets,
wide for matching} 270 -210 0 0 0.2 0.2 {}
T {M4, M5: latch nfets, wide
for matching, short for speed} 270 -30 0 0 0.2 0.2 {}
T {M10, M11: drain reset,
its release skew is offset} -40 -70 0 0 0.2 0.2 {}
T {M1, M2: input pair, 4 um2 each,
below the lvt mismatch} 0 110 0 0 0.2 0.2 {}
T {clocked tail, 6 um,
narrowed for clock power} 350 210 0 0 0.2 0.2 {}
N 60 -220 660 -220 {lab=dvdd}
N 160 -220 160 -190 {lab=dvdd}
N 220 -220 220 -190 {lab=dvdd}
N 160 -160 220 -160 {lab=dvdd}
N 190 -220 190 -160 {lab=dvdd}
N 420 -220 420 -190 {lab=dvdd}
N 480 -220 480 -190 {lab=dvdd}
N 420 -160 480 -160 {lab=dvdd}
N 450 -220 450 -160 {lab=dvdd}
N 60 -220 60 -30 {lab=dvdd}
N 580 -220 580 -30 {lab=dvdd}
N 100 -160 120 -160 {lab=clk}
N 520 -160 540 -160 {lab=clk}
N 0 0 20 0 {lab=clk}
N 620 0 640 0 {lab=clk}
N 160 -130 160 -100 {lab=set_n}
N 100 -100 160 -100 {lab=set_n}
N 160 -100 220 -100 {lab=set_n}
N 220 -130 220 -100 {lab=set_n}
N 220 -100 220 -70 {lab=set_n}
N 480 -130 480 -100 {lab=reset_n}
N 420 -100 480 -100 {lab=reset_n}
N 480 -100 540 -100 {lab=reset_n}
N 420 -130 420 -100 {lab=reset_n}
N 420 -100 420 -70 {lab=reset_n}
N 260 -160 260 -100 {lab=reset_n}
N 260 -100 260 -40 {lab=reset_n}
N 260 -100 280 -100 {lab=reset_n}
N 380 -160 380 -100 {lab=set_n}
N 380 -100 380 -40 {lab=set_n}
N 360 -100 380 -100 {lab=set_n}
N 200 -40 220 -40 {lab=vss}
N 420 -40 440 -40 {lab=vss}
N 60 0 80 0 {lab=dvdd}
N 560 0 580 0 {lab=dvdd}
N 220 -10 220 30 {lab=drain_p}
N 220 30 220 50 {lab=drain_p}
N 60 30 220 30 {lab=drain_p}
N 420 -10 420 30 {lab=drain_n}
N 420 30 420 50 {lab=drain_n}
N 420 30 580 30 {lab=drain_n}
N 140 80 180 80 {lab=inp}
N 460 80 500 80 {lab=inn}
N 220 80 240 80 {lab=vss}
N 400 80 420 80 {lab=vss}
N 220 110 220 140 {lab=tail}
N 420 110 420 140 {lab=tail}
N 220 140 320 140 {lab=tail}
N 320 140 420 140 {lab=tail}
N 320 140 320 170 {lab=tail}
N 200 200 280 200 {lab=clk}
N 320 200 340 200 {lab=vss}
N 320 230 320 260 {lab=vss}
N 320 260 660 260 {lab=vss}
C {devices/iopin.sym} 660 -220 0 1 {name=p1 lab=dvdd}
C {devices/iopin.sym} 660 260 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 200 200 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} 140 80 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} 500 80 0 1 {name=p5 lab=inn}
C {devices/opin.sym} 100 -100 0 1 {name=p6 lab=set_n}
C {devices/opin.sym} 540 -100 0 0 {name=p7 lab=reset_n}
C {devices/lab_pin.sym} 100 -160 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} 540 -160 0 1 {name=l2 lab=clk}
C {devices/lab_pin.sym} 0 0 0 0 {name=l3 lab=clk}
C {devices/lab_pin.sym} 640 0 0 1 {name=l4 lab=clk}
C {devices/lab_pin.sym} 280 -100 0 1 {name=l5 lab=reset_n}
C {devices/lab_pin.sym} 360 -100 0 0 {name=l6 lab=set_n}
C {devices/lab_pin.sym} 200 -40 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 440 -40 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 80 0 0 1 {name=l9 lab=dvdd}
C {devices/lab_pin.sym} 560 0 0 0 {name=l10 lab=dvdd}
C {devices/lab_pin.sym} 240 80 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 400 80 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 340 200 0 1 {name=l13 lab=vss}
C {devices/lab_wire.sym} 120 30 0 0 {name=l14 lab=drain_p}
C {devices/lab_wire.sym} 520 30 0 0 {name=l15 lab=drain_n}
C {devices/lab_wire.sym} 270 140 0 0 {name=l16 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 200 80 0 0 {name=M1
L=0.5
W=8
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
C {sky130_fd_pr/nfet_01v8.sym} 440 80 0 1 {name=M2
L=0.5
W=8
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
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M3
L=0.15
W=6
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
C {sky130_fd_pr/nfet_01v8.sym} 240 -40 0 1 {name=M4
L=0.15
W=6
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
C {sky130_fd_pr/nfet_01v8.sym} 400 -40 0 0 {name=M5
L=0.15
W=6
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
C {sky130_fd_pr/pfet_01v8.sym} 240 -160 0 1 {name=M6
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 -160 0 0 {name=M7
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 140 -160 0 0 {name=M8
L=0.3
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 500 -160 0 1 {name=M9
L=0.3
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 40 0 0 0 {name=M10
L=0.3
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 1 {name=M11
L=0.3
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
