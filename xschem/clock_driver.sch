v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Clock driver} 0 -300 0 0 0.5 0.5 {}
T {clk_correct is taken one stage before clk_sample and has the opposite polarity.} 0 -250 0 0 0.2 0.2 {}
T {input inverter, 4/2,
light load on the clock pin} 20 150 0 0 0.2 0.2 {}
T {second stage, 20/8,
fans out to both branches} 220 150 0 0 0.2 0.2 {}
T {spine predriver, 40/14,
taper of about 3} 420 150 0 0 0.2 0.2 {}
T {spine driver, 112/36, 31 comparator
tails and wire in 80 ps} 620 150 0 0 0.2 0.2 {}
T {encoder branch, 8/3,
ten flip-flop clocks} 920 150 0 0 0.2 0.2 {}
T {correction driver, 72/28,
31 cells and wire in 80 ps} 1260 150 0 0 0.2 0.2 {}
T {inverted correction clock, 24/12,
about the 31 local 1/0.5 inverters
it replaces, one stage after
clk_correct as the cells expect} 1460 150 0 0 0.2 0.2 {}
N 120 -120 1680 -120 {lab=dvdd}
N 120 120 1680 120 {lab=vss}
N 20 0 60 0 {lab=clk}
N 60 -60 80 -60 {lab=clk}
N 60 -60 60 0 {lab=clk}
N 60 0 60 60 {lab=clk}
N 60 60 80 60 {lab=clk}
N 120 -120 120 -90 {lab=dvdd}
N 120 -60 140 -60 {lab=dvdd}
N 140 -120 140 -60 {lab=dvdd}
N 120 -30 120 0 {lab=clk_buffer_n}
N 120 0 120 30 {lab=clk_buffer_n}
N 120 60 140 60 {lab=vss}
N 140 60 140 120 {lab=vss}
N 120 90 120 120 {lab=vss}
N 120 0 260 0 {lab=clk_buffer_n}
N 260 -60 280 -60 {lab=clk_buffer_n}
N 260 -60 260 0 {lab=clk_buffer_n}
N 260 0 260 60 {lab=clk_buffer_n}
N 260 60 280 60 {lab=clk_buffer_n}
N 320 -120 320 -90 {lab=dvdd}
N 320 -60 340 -60 {lab=dvdd}
N 340 -120 340 -60 {lab=dvdd}
N 320 -30 320 0 {lab=clk_buffer}
N 320 0 320 30 {lab=clk_buffer}
N 320 60 340 60 {lab=vss}
N 340 60 340 120 {lab=vss}
N 320 90 320 120 {lab=vss}
N 320 0 460 0 {lab=clk_buffer}
N 460 -60 480 -60 {lab=clk_buffer}
N 460 -60 460 0 {lab=clk_buffer}
N 460 0 460 60 {lab=clk_buffer}
N 460 60 480 60 {lab=clk_buffer}
N 520 -120 520 -90 {lab=dvdd}
N 520 -60 540 -60 {lab=dvdd}
N 540 -120 540 -60 {lab=dvdd}
N 520 -30 520 0 {lab=clk_sample_n}
N 520 0 520 30 {lab=clk_sample_n}
N 520 60 540 60 {lab=vss}
N 540 60 540 120 {lab=vss}
N 520 90 520 120 {lab=vss}
N 520 0 660 0 {lab=clk_sample_n}
N 660 -60 680 -60 {lab=clk_sample_n}
N 660 -60 660 0 {lab=clk_sample_n}
N 660 0 660 60 {lab=clk_sample_n}
N 660 60 680 60 {lab=clk_sample_n}
N 720 -120 720 -90 {lab=dvdd}
N 720 -60 740 -60 {lab=dvdd}
N 740 -120 740 -60 {lab=dvdd}
N 720 -30 720 0 {lab=clk_sample}
N 720 0 720 30 {lab=clk_sample}
N 720 60 740 60 {lab=vss}
N 740 60 740 120 {lab=vss}
N 720 90 720 120 {lab=vss}
N 720 0 780 0 {lab=clk_sample}
N 960 -60 980 -60 {lab=clk_sample_n}
N 960 -60 960 0 {lab=clk_sample_n}
N 960 0 960 60 {lab=clk_sample_n}
N 960 60 980 60 {lab=clk_sample_n}
N 1020 -120 1020 -90 {lab=dvdd}
N 1020 -60 1040 -60 {lab=dvdd}
N 1040 -120 1040 -60 {lab=dvdd}
N 1020 -30 1020 0 {lab=clk_encode}
N 1020 0 1020 30 {lab=clk_encode}
N 1020 60 1040 60 {lab=vss}
N 1040 60 1040 120 {lab=vss}
N 1020 90 1020 120 {lab=vss}
N 1020 0 1060 0 {lab=clk_encode}
N 1300 -60 1320 -60 {lab=clk_buffer}
N 1300 -60 1300 0 {lab=clk_buffer}
N 1300 0 1300 60 {lab=clk_buffer}
N 1300 60 1320 60 {lab=clk_buffer}
N 1360 -120 1360 -90 {lab=dvdd}
N 1360 -60 1380 -60 {lab=dvdd}
N 1380 -120 1380 -60 {lab=dvdd}
N 1360 -30 1360 0 {lab=clk_correct}
N 1360 0 1360 30 {lab=clk_correct}
N 1360 60 1380 60 {lab=vss}
N 1380 60 1380 120 {lab=vss}
N 1360 90 1360 120 {lab=vss}
N 1360 0 1420 0 {lab=clk_correct}
N 1420 0 1500 0 {lab=clk_correct}
N 1500 -60 1520 -60 {lab=clk_correct}
N 1500 -60 1500 0 {lab=clk_correct}
N 1500 0 1500 60 {lab=clk_correct}
N 1500 60 1520 60 {lab=clk_correct}
N 1560 -120 1560 -90 {lab=dvdd}
N 1560 -60 1580 -60 {lab=dvdd}
N 1580 -120 1580 -60 {lab=dvdd}
N 1560 -30 1560 0 {lab=clk_correct_n}
N 1560 0 1560 30 {lab=clk_correct_n}
N 1560 60 1580 60 {lab=vss}
N 1580 60 1580 120 {lab=vss}
N 1560 90 1560 120 {lab=vss}
N 1560 0 1620 0 {lab=clk_correct_n}
C {devices/iopin.sym} 1680 -120 0 1 {name=p1 lab=dvdd}
C {devices/iopin.sym} 1680 120 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 20 0 0 0 {name=p3 lab=clk}
C {devices/opin.sym} 780 0 0 0 {name=p4 lab=clk_sample}
C {devices/opin.sym} 1420 0 0 0 {name=p5 lab=clk_correct}
C {devices/opin.sym} 1060 0 0 0 {name=p6 lab=clk_encode}
C {devices/opin.sym} 1620 0 0 0 {name=p7 lab=clk_correct_n}
C {devices/lab_wire.sym} 190 0 0 0 {name=l1 lab=clk_buffer_n}
C {devices/lab_wire.sym} 390 0 0 0 {name=l2 lab=clk_buffer}
C {devices/lab_wire.sym} 590 0 0 0 {name=l3 lab=clk_sample_n}
C {devices/lab_pin.sym} 960 0 0 0 {name=l4 lab=clk_sample_n}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l5 lab=clk_buffer}
C {sky130_fd_pr/pfet_01v8.sym} 100 -60 0 0 {name=M1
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
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=M2
L=0.15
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
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=M3
L=0.15
W=20
nf=5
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
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=M4
L=0.15
W=8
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
C {sky130_fd_pr/pfet_01v8.sym} 500 -60 0 0 {name=M5
L=0.15
W=40
nf=10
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
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=M6
L=0.15
W=14
nf=4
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
C {sky130_fd_pr/pfet_01v8.sym} 700 -60 0 0 {name=M7
L=0.15
W=112
nf=28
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
C {sky130_fd_pr/nfet_01v8.sym} 700 60 0 0 {name=M8
L=0.15
W=36
nf=9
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
C {sky130_fd_pr/pfet_01v8.sym} 1340 -60 0 0 {name=M9
L=0.15
W=72
nf=18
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
C {sky130_fd_pr/nfet_01v8.sym} 1340 60 0 0 {name=M10
L=0.15
W=28
nf=7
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
C {sky130_fd_pr/pfet_01v8.sym} 1000 -60 0 0 {name=M11
L=0.15
W=8
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 60 0 0 {name=M12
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
C {sky130_fd_pr/pfet_01v8.sym} 1540 -60 0 0 {name=M13
L=0.15
W=24
nf=6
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
C {sky130_fd_pr/nfet_01v8.sym} 1540 60 0 0 {name=M14
L=0.15
W=12
nf=3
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
