v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Clocked three-input AND cell} 0 -460 0 0 0.5 0.5 {}
T {While clk_correct is high, the domino stage evaluates t_below, t_here and tb_above,
and the tri-state stage passes the result to onehot. While it is low, the dynamic node
precharges and the clocked keeper holds onehot.} 0 -410 0 0 0.2 0.2 {}
T {precharge, 0.6 um, slow enough
to lose the hold race} -40 -330 0 0 0.2 0.2 {}
T {half keeper, 0.42/1,
holds the dynamic node at 50 MHz} 170 -330 0 0 0.2 0.2 {}
T {M2, M3, M4: NAND stack,
2 um, four high with M5
for 0.3 ns evaluation} -180 -40 0 0 0.2 0.2 {}
T {foot, blocks evaluation
during precharge} -180 180 0 0 0.2 0.2 {}
T {M7: 3 um, fast rising edge
M8: 0.42 um, weak so that
precharge reaches it late} 260 100 0 0 0.2 0.2 {}
T {M11, M14: tri-state data devices
M12: clock pfet next to the held node
M13: clock nfet, opens first at precharge} 420 290 0 0 0.2 0.2 {}
T {output inverter,
drives encoder gates} 680 130 0 0 0.2 0.2 {}
T {M17, M20: clocked keeper, 0.42 um,
holds through precharge
M18, M19: off during evaluation,
no contention} 860 290 0 0 0.2 0.2 {}
T {clk_correct_n comes from the clock driver,
one inverter after clk_correct, shared by
every column to save 31 local inverters} 1000 130 0 0 0.2 0.2 {}
N 120 -260 1260 -260 {lab=dvdd}
N 120 260 1260 260 {lab=vss}
N 60 -200 80 -200 {lab=clk_correct}
N 120 -260 120 -230 {lab=dvdd}
N 120 -200 140 -200 {lab=dvdd}
N 140 -260 140 -200 {lab=dvdd}
N 120 -170 120 -140 {lab=dynamic}
N 120 -140 120 -110 {lab=dynamic}
N 120 -140 200 -140 {lab=dynamic}
N 200 -140 260 -140 {lab=dynamic}
N 200 -170 200 -140 {lab=dynamic}
N 200 -260 200 -230 {lab=dvdd}
N 180 -200 200 -200 {lab=dvdd}
N 180 -260 180 -200 {lab=dvdd}
N 240 -200 260 -200 {lab=domino}
N 20 -80 80 -80 {lab=t_below}
N 20 0 80 0 {lab=t_here}
N 20 80 80 80 {lab=tb_above}
N 20 160 80 160 {lab=clk_correct}
N 120 -50 120 -30 {lab=stack_1}
N 120 30 120 50 {lab=stack_2}
N 120 110 120 130 {lab=foot}
N 120 190 120 260 {lab=vss}
N 120 -80 140 -80 {lab=vss}
N 120 0 140 0 {lab=vss}
N 120 80 140 80 {lab=vss}
N 120 160 140 160 {lab=vss}
N 140 -80 140 260 {lab=vss}
N 260 -140 260 -80 {lab=dynamic}
N 260 -80 280 -80 {lab=dynamic}
N 260 -80 260 40 {lab=dynamic}
N 260 40 280 40 {lab=dynamic}
N 320 -260 320 -110 {lab=dvdd}
N 320 -80 340 -80 {lab=dvdd}
N 340 -260 340 -80 {lab=dvdd}
N 320 -50 320 -20 {lab=domino}
N 320 -20 320 10 {lab=domino}
N 320 -20 420 -20 {lab=domino}
N 320 40 340 40 {lab=vss}
N 340 40 340 260 {lab=vss}
N 320 70 320 260 {lab=vss}
N 420 -200 480 -200 {lab=domino}
N 420 -200 420 -20 {lab=domino}
N 420 -20 420 200 {lab=domino}
N 420 200 480 200 {lab=domino}
N 520 -260 520 -230 {lab=dvdd}
N 520 -200 540 -200 {lab=dvdd}
N 540 -260 540 -200 {lab=dvdd}
N 520 -170 520 -110 {lab=pull_up}
N 500 -80 520 -80 {lab=dvdd}
N 560 -80 580 -80 {lab=clk_correct_n}
N 520 -50 520 0 {lab=held}
N 520 0 520 50 {lab=held}
N 520 0 600 0 {lab=held}
N 600 0 660 0 {lab=held}
N 500 80 520 80 {lab=vss}
N 560 80 580 80 {lab=clk_correct}
N 520 110 520 170 {lab=pull_down}
N 520 200 540 200 {lab=vss}
N 540 200 540 260 {lab=vss}
N 520 230 520 260 {lab=vss}
N 660 -80 680 -80 {lab=held}
N 660 -80 660 0 {lab=held}
N 660 0 660 80 {lab=held}
N 660 80 680 80 {lab=held}
N 720 -260 720 -110 {lab=dvdd}
N 720 -80 740 -80 {lab=dvdd}
N 740 -260 740 -80 {lab=dvdd}
N 720 -50 720 0 {lab=onehot}
N 720 0 720 50 {lab=onehot}
N 720 0 760 0 {lab=onehot}
N 720 80 740 80 {lab=vss}
N 740 80 740 260 {lab=vss}
N 720 110 720 260 {lab=vss}
N 760 -200 760 -140 {lab=onehot}
N 760 -140 760 0 {lab=onehot}
N 760 0 760 200 {lab=onehot}
N 760 -140 800 -140 {lab=onehot}
N 760 -200 880 -200 {lab=onehot}
N 760 200 880 200 {lab=onehot}
N 920 -260 920 -230 {lab=dvdd}
N 920 -200 940 -200 {lab=dvdd}
N 940 -260 940 -200 {lab=dvdd}
N 940 -200 940 -80 {lab=dvdd}
N 920 -80 940 -80 {lab=dvdd}
N 920 -170 920 -110 {lab=keep_up}
N 860 -80 880 -80 {lab=clk_correct}
N 920 -50 920 0 {lab=held}
N 920 0 920 50 {lab=held}
N 920 0 940 0 {lab=held}
N 860 80 880 80 {lab=clk_correct_n}
N 920 110 920 170 {lab=keep_down}
N 920 80 940 80 {lab=vss}
N 940 80 940 200 {lab=vss}
N 920 200 940 200 {lab=vss}
N 940 200 940 260 {lab=vss}
N 920 230 920 260 {lab=vss}
C {devices/iopin.sym} 1260 -260 0 1 {name=p1 lab=dvdd}
C {devices/iopin.sym} 1260 260 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 20 160 0 0 {name=p3 lab=clk_correct}
C {devices/ipin.sym} 1060 0 0 0 {name=p8 lab=clk_correct_n}
C {devices/ipin.sym} 20 -80 0 0 {name=p4 lab=t_below}
C {devices/ipin.sym} 20 0 0 0 {name=p5 lab=t_here}
C {devices/ipin.sym} 20 80 0 0 {name=p6 lab=tb_above}
C {devices/opin.sym} 800 -140 0 0 {name=p7 lab=onehot}
C {devices/lab_pin.sym} 60 -200 0 0 {name=l1 lab=clk_correct}
C {devices/lab_pin.sym} 260 -200 0 1 {name=l2 lab=domino}
C {devices/lab_pin.sym} 500 -80 0 0 {name=l3 lab=dvdd}
C {devices/lab_pin.sym} 580 -80 0 1 {name=l4 lab=clk_correct_n}
C {devices/lab_pin.sym} 500 80 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 580 80 0 1 {name=l6 lab=clk_correct}
C {devices/lab_pin.sym} 860 -80 0 0 {name=l7 lab=clk_correct}
C {devices/lab_pin.sym} 940 0 0 1 {name=l8 lab=held}
C {devices/lab_pin.sym} 860 80 0 0 {name=l9 lab=clk_correct_n}
C {devices/lab_wire.sym} 230 -140 0 0 {name=l12 lab=dynamic}
C {devices/lab_wire.sym} 120 -40 0 1 {name=l13 lab=stack_1}
C {devices/lab_wire.sym} 120 40 0 1 {name=l14 lab=stack_2}
C {devices/lab_wire.sym} 120 120 0 1 {name=l15 lab=foot}
C {devices/lab_wire.sym} 370 -20 0 0 {name=l16 lab=domino}
C {devices/lab_wire.sym} 520 -140 0 1 {name=l17 lab=pull_up}
C {devices/lab_wire.sym} 520 140 0 1 {name=l18 lab=pull_down}
C {devices/lab_wire.sym} 600 0 0 0 {name=l19 lab=held}
C {devices/lab_wire.sym} 920 -140 0 1 {name=l20 lab=keep_up}
C {devices/lab_wire.sym} 920 140 0 1 {name=l21 lab=keep_down}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=M1
L=0.15
W=0.6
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
C {sky130_fd_pr/nfet_01v8.sym} 100 -80 0 0 {name=M2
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
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M3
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
C {sky130_fd_pr/nfet_01v8.sym} 100 80 0 0 {name=M4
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
C {sky130_fd_pr/nfet_01v8.sym} 100 160 0 0 {name=M5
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
C {sky130_fd_pr/pfet_01v8.sym} 220 -200 0 1 {name=M6
L=1
W=0.42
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
C {sky130_fd_pr/pfet_01v8.sym} 300 -80 0 0 {name=M7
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 40 0 0 {name=M8
L=0.15
W=0.42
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
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=M11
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 540 -80 0 1 {name=M12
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 540 80 0 1 {name=M13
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M14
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 700 -80 0 0 {name=M15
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 700 80 0 0 {name=M16
L=0.15
W=1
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
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=M17
L=0.15
W=0.42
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
C {sky130_fd_pr/pfet_01v8.sym} 900 -80 0 0 {name=M18
L=0.15
W=0.42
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
C {sky130_fd_pr/nfet_01v8.sym} 900 80 0 0 {name=M19
L=0.15
W=0.42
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
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M20
L=0.15
W=0.42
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
