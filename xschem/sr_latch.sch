v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Set-reset latch} 0 -300 0 0 0.5 0.5 {}
T {M7, M9: latch pull-ups, 2.6 um, each drives two correction inputs
and sets how soon the rising output follows the falling one
M8, M10: 0.5 um pull-downs} 280 -200 0 0 0.2 0.2 {}
T {M1, M2: buffer, the only load
on the comparator output} 20 160 0 0 0.2 0.2 {}
T {M5, M6: 3 um, overpower
the opposite pull-up} 400 160 0 0 0.2 0.2 {}
T {M3, M4: matched to M1, M2} 740 160 0 0 0.2 0.2 {}
N 120 -120 960 -120 {lab=dvdd}
N 120 120 960 120 {lab=vss}
N 40 0 60 0 {lab=set_n}
N 60 -60 80 -60 {lab=set_n}
N 60 -60 60 0 {lab=set_n}
N 60 0 60 60 {lab=set_n}
N 60 60 80 60 {lab=set_n}
N 120 -120 120 -90 {lab=dvdd}
N 120 -60 140 -60 {lab=dvdd}
N 140 -120 140 -60 {lab=dvdd}
N 120 -30 120 0 {lab=set}
N 120 0 120 30 {lab=set}
N 120 0 140 0 {lab=set}
N 120 60 140 60 {lab=vss}
N 140 60 140 120 {lab=vss}
N 120 90 120 120 {lab=vss}
N 280 0 300 0 {lab=tb}
N 300 -60 320 -60 {lab=tb}
N 300 -60 300 0 {lab=tb}
N 300 0 300 60 {lab=tb}
N 300 60 320 60 {lab=tb}
N 360 -120 360 -90 {lab=dvdd}
N 360 -60 380 -60 {lab=dvdd}
N 380 -120 380 -60 {lab=dvdd}
N 360 -30 360 0 {lab=t}
N 360 0 360 30 {lab=t}
N 360 0 400 0 {lab=t}
N 400 0 440 0 {lab=t}
N 440 0 500 0 {lab=t}
N 440 -30 440 0 {lab=t}
N 400 0 400 30 {lab=t}
N 360 60 380 60 {lab=vss}
N 380 60 400 60 {lab=vss}
N 380 60 380 120 {lab=vss}
N 360 90 360 120 {lab=vss}
N 400 90 400 120 {lab=vss}
N 440 60 460 60 {lab=reset}
N 500 -60 520 -60 {lab=t}
N 500 -60 500 0 {lab=t}
N 500 0 500 60 {lab=t}
N 500 60 520 60 {lab=t}
N 560 -120 560 -90 {lab=dvdd}
N 560 -60 580 -60 {lab=dvdd}
N 580 -120 580 -60 {lab=dvdd}
N 560 -30 560 0 {lab=tb}
N 560 0 560 30 {lab=tb}
N 560 0 620 0 {lab=tb}
N 620 0 700 0 {lab=tb}
N 620 0 620 30 {lab=tb}
N 560 60 580 60 {lab=vss}
N 580 60 620 60 {lab=vss}
N 580 60 580 120 {lab=vss}
N 560 90 560 120 {lab=vss}
N 620 90 620 120 {lab=vss}
N 660 60 680 60 {lab=set}
N 840 -120 840 -90 {lab=dvdd}
N 820 -60 840 -60 {lab=dvdd}
N 820 -120 820 -60 {lab=dvdd}
N 840 -30 840 0 {lab=reset}
N 840 0 840 30 {lab=reset}
N 820 0 840 0 {lab=reset}
N 820 60 840 60 {lab=vss}
N 820 60 820 120 {lab=vss}
N 840 90 840 120 {lab=vss}
N 880 -60 900 -60 {lab=reset_n}
N 900 -60 900 0 {lab=reset_n}
N 900 0 900 60 {lab=reset_n}
N 880 60 900 60 {lab=reset_n}
N 900 0 940 0 {lab=reset_n}
C {devices/iopin.sym} 960 -120 0 1 {name=p1 lab=dvdd}
C {devices/iopin.sym} 960 120 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 40 0 0 0 {name=p3 lab=set_n}
C {devices/ipin.sym} 940 0 0 1 {name=p4 lab=reset_n}
C {devices/opin.sym} 440 -30 3 0 {name=p5 lab=t}
C {devices/opin.sym} 700 0 0 0 {name=p6 lab=tb}
C {devices/lab_pin.sym} 140 0 0 1 {name=l1 lab=set}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=tb}
C {devices/lab_pin.sym} 460 60 0 1 {name=l3 lab=reset}
C {devices/lab_pin.sym} 680 60 0 1 {name=l4 lab=set}
C {devices/lab_pin.sym} 820 0 0 0 {name=l5 lab=reset}
C {sky130_fd_pr/pfet_01v8.sym} 100 -60 0 0 {name=M1
L=0.15
W=1.5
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
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=M2
L=0.15
W=0.75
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
C {sky130_fd_pr/pfet_01v8.sym} 860 -60 0 1 {name=M3
L=0.15
W=1.5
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
C {sky130_fd_pr/nfet_01v8.sym} 860 60 0 1 {name=M4
L=0.15
W=0.75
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
C {sky130_fd_pr/nfet_01v8.sym} 640 60 0 1 {name=M5
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 420 60 0 1 {name=M6
L=0.15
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
C {sky130_fd_pr/pfet_01v8.sym} 340 -60 0 0 {name=M7
L=0.15
W=2.6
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
C {sky130_fd_pr/nfet_01v8.sym} 340 60 0 0 {name=M8
L=0.15
W=0.5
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
C {sky130_fd_pr/pfet_01v8.sym} 540 -60 0 0 {name=M9
L=0.15
W=2.6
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
C {sky130_fd_pr/nfet_01v8.sym} 540 60 0 0 {name=M10
L=0.15
W=0.5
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
