v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Reference ladder} -300 -200 0 0 0.5 0.5 {}
T {R1 to R38: 133 Ohm of 5.07k,
5.73 um wide for matching} -340 -120 0 0 0.2 0.2 {}
T {C1, C3: 0.8 pF bypass,
about 1 ns with the ladder} 200 -60 0 0 0.2 0.2 {}
T {C4 to C40: 1.85 pF, 30 um square, hold
each tap against the input coupled
through the reference gates} 200 140 0 0 0.2 0.2 {}
T {C22 on r19 also steadies
the replica reference} 200 1500 0 0 0.2 0.2 {}
N 0 -30 0 -40 {lab=vref_top}
N -80 -40 0 -40 {lab=vref_top}
N 0 -40 80 -40 {lab=vref_top}
N 80 20 160 20 {lab=vss}
N 0 30 0 50 {lab=r37}
N -80 40 0 40 {lab=r37}
N 0 40 80 40 {lab=r37}
N 80 100 160 100 {lab=vss}
N 0 110 0 130 {lab=r36}
N -80 120 0 120 {lab=r36}
N 0 120 80 120 {lab=r36}
N 80 180 160 180 {lab=vss}
N 0 190 0 210 {lab=r35}
N -80 200 0 200 {lab=r35}
N 0 200 80 200 {lab=r35}
N 80 260 160 260 {lab=vss}
N 0 270 0 290 {lab=r34}
N -80 280 0 280 {lab=r34}
N 0 280 80 280 {lab=r34}
N 80 340 160 340 {lab=vss}
N 0 350 0 370 {lab=r33}
N -80 360 0 360 {lab=r33}
N 0 360 80 360 {lab=r33}
N 80 420 160 420 {lab=vss}
N 0 430 0 450 {lab=r32}
N -80 440 0 440 {lab=r32}
N 0 440 80 440 {lab=r32}
N 80 500 160 500 {lab=vss}
N 0 510 0 530 {lab=r31}
N -80 520 0 520 {lab=r31}
N 0 520 80 520 {lab=r31}
N 80 580 160 580 {lab=vss}
N 0 590 0 610 {lab=r30}
N -80 600 0 600 {lab=r30}
N 0 600 80 600 {lab=r30}
N 80 660 160 660 {lab=vss}
N 0 670 0 690 {lab=r29}
N -80 680 0 680 {lab=r29}
N 0 680 80 680 {lab=r29}
N 80 740 160 740 {lab=vss}
N 0 750 0 770 {lab=r28}
N -80 760 0 760 {lab=r28}
N 0 760 80 760 {lab=r28}
N 80 820 160 820 {lab=vss}
N 0 830 0 850 {lab=r27}
N -80 840 0 840 {lab=r27}
N 0 840 80 840 {lab=r27}
N 80 900 160 900 {lab=vss}
N 0 910 0 930 {lab=r26}
N -80 920 0 920 {lab=r26}
N 0 920 80 920 {lab=r26}
N 80 980 160 980 {lab=vss}
N 0 990 0 1010 {lab=r25}
N -80 1000 0 1000 {lab=r25}
N 0 1000 80 1000 {lab=r25}
N 80 1060 160 1060 {lab=vss}
N 0 1070 0 1090 {lab=r24}
N -80 1080 0 1080 {lab=r24}
N 0 1080 80 1080 {lab=r24}
N 80 1140 160 1140 {lab=vss}
N 0 1150 0 1170 {lab=r23}
N -80 1160 0 1160 {lab=r23}
N 0 1160 80 1160 {lab=r23}
N 80 1220 160 1220 {lab=vss}
N 0 1230 0 1250 {lab=r22}
N -80 1240 0 1240 {lab=r22}
N 0 1240 80 1240 {lab=r22}
N 80 1300 160 1300 {lab=vss}
N 0 1310 0 1330 {lab=r21}
N -80 1320 0 1320 {lab=r21}
N 0 1320 80 1320 {lab=r21}
N 80 1380 160 1380 {lab=vss}
N 0 1390 0 1410 {lab=r20}
N -80 1400 0 1400 {lab=r20}
N 0 1400 80 1400 {lab=r20}
N 80 1460 160 1460 {lab=vss}
N 0 1470 0 1490 {lab=r19}
N -80 1480 0 1480 {lab=r19}
N 0 1480 80 1480 {lab=r19}
N 80 1540 160 1540 {lab=vss}
N 0 1550 0 1570 {lab=r18}
N -80 1560 0 1560 {lab=r18}
N 0 1560 80 1560 {lab=r18}
N 80 1620 160 1620 {lab=vss}
N 0 1630 0 1650 {lab=r17}
N -80 1640 0 1640 {lab=r17}
N 0 1640 80 1640 {lab=r17}
N 80 1700 160 1700 {lab=vss}
N 0 1710 0 1730 {lab=r16}
N -80 1720 0 1720 {lab=r16}
N 0 1720 80 1720 {lab=r16}
N 80 1780 160 1780 {lab=vss}
N 0 1790 0 1810 {lab=r15}
N -80 1800 0 1800 {lab=r15}
N 0 1800 80 1800 {lab=r15}
N 80 1860 160 1860 {lab=vss}
N 0 1870 0 1890 {lab=r14}
N -80 1880 0 1880 {lab=r14}
N 0 1880 80 1880 {lab=r14}
N 80 1940 160 1940 {lab=vss}
N 0 1950 0 1970 {lab=r13}
N -80 1960 0 1960 {lab=r13}
N 0 1960 80 1960 {lab=r13}
N 80 2020 160 2020 {lab=vss}
N 0 2030 0 2050 {lab=r12}
N -80 2040 0 2040 {lab=r12}
N 0 2040 80 2040 {lab=r12}
N 80 2100 160 2100 {lab=vss}
N 0 2110 0 2130 {lab=r11}
N -80 2120 0 2120 {lab=r11}
N 0 2120 80 2120 {lab=r11}
N 80 2180 160 2180 {lab=vss}
N 0 2190 0 2210 {lab=r10}
N -80 2200 0 2200 {lab=r10}
N 0 2200 80 2200 {lab=r10}
N 80 2260 160 2260 {lab=vss}
N 0 2270 0 2290 {lab=r9}
N -80 2280 0 2280 {lab=r9}
N 0 2280 80 2280 {lab=r9}
N 80 2340 160 2340 {lab=vss}
N 0 2350 0 2370 {lab=r8}
N -80 2360 0 2360 {lab=r8}
N 0 2360 80 2360 {lab=r8}
N 80 2420 160 2420 {lab=vss}
N 0 2430 0 2450 {lab=r7}
N -80 2440 0 2440 {lab=r7}
N 0 2440 80 2440 {lab=r7}
N 80 2500 160 2500 {lab=vss}
N 0 2510 0 2530 {lab=r6}
N -80 2520 0 2520 {lab=r6}
N 0 2520 80 2520 {lab=r6}
N 80 2580 160 2580 {lab=vss}
N 0 2590 0 2610 {lab=r5}
N -80 2600 0 2600 {lab=r5}
N 0 2600 80 2600 {lab=r5}
N 80 2660 160 2660 {lab=vss}
N 0 2670 0 2690 {lab=r4}
N -80 2680 0 2680 {lab=r4}
N 0 2680 80 2680 {lab=r4}
N 80 2740 160 2740 {lab=vss}
N 0 2750 0 2770 {lab=r3}
N -80 2760 0 2760 {lab=r3}
N 0 2760 80 2760 {lab=r3}
N 80 2820 160 2820 {lab=vss}
N 0 2830 0 2850 {lab=r2}
N -80 2840 0 2840 {lab=r2}
N 0 2840 80 2840 {lab=r2}
N 80 2900 160 2900 {lab=vss}
N 0 2910 0 2930 {lab=r1}
N -80 2920 0 2920 {lab=r1}
N 0 2920 80 2920 {lab=r1}
N 80 2980 160 2980 {lab=vss}
N 0 2990 0 3000 {lab=vref_bot}
N -80 3000 0 3000 {lab=vref_bot}
N 0 3000 80 3000 {lab=vref_bot}
N 80 3060 160 3060 {lab=vss}
N 160 20 160 3060 {lab=vss}
N 160 3060 160 3100 {lab=vss}
C {devices/iopin.sym} -80 -40 0 0 {name=p1 lab=vref_top}
C {devices/iopin.sym} -80 3000 0 0 {name=p2 lab=vref_bot}
C {devices/iopin.sym} -80 2920 0 0 {name=p3 lab=r1}
C {devices/iopin.sym} -80 2840 0 0 {name=p4 lab=r2}
C {devices/iopin.sym} -80 2760 0 0 {name=p5 lab=r3}
C {devices/iopin.sym} -80 2680 0 0 {name=p6 lab=r4}
C {devices/iopin.sym} -80 2600 0 0 {name=p7 lab=r5}
C {devices/iopin.sym} -80 2520 0 0 {name=p8 lab=r6}
C {devices/iopin.sym} -80 2440 0 0 {name=p9 lab=r7}
C {devices/iopin.sym} -80 2360 0 0 {name=p10 lab=r8}
C {devices/iopin.sym} -80 2280 0 0 {name=p11 lab=r9}
C {devices/iopin.sym} -80 2200 0 0 {name=p12 lab=r10}
C {devices/iopin.sym} -80 2120 0 0 {name=p13 lab=r11}
C {devices/iopin.sym} -80 2040 0 0 {name=p14 lab=r12}
C {devices/iopin.sym} -80 1960 0 0 {name=p15 lab=r13}
C {devices/iopin.sym} -80 1880 0 0 {name=p16 lab=r14}
C {devices/iopin.sym} -80 1800 0 0 {name=p17 lab=r15}
C {devices/iopin.sym} -80 1720 0 0 {name=p18 lab=r16}
C {devices/iopin.sym} -80 1640 0 0 {name=p19 lab=r17}
C {devices/iopin.sym} -80 1560 0 0 {name=p20 lab=r18}
C {devices/iopin.sym} -80 1480 0 0 {name=p21 lab=r19}
C {devices/iopin.sym} -80 1400 0 0 {name=p22 lab=r20}
C {devices/iopin.sym} -80 1320 0 0 {name=p23 lab=r21}
C {devices/iopin.sym} -80 1240 0 0 {name=p24 lab=r22}
C {devices/iopin.sym} -80 1160 0 0 {name=p25 lab=r23}
C {devices/iopin.sym} -80 1080 0 0 {name=p26 lab=r24}
C {devices/iopin.sym} -80 1000 0 0 {name=p27 lab=r25}
C {devices/iopin.sym} -80 920 0 0 {name=p28 lab=r26}
C {devices/iopin.sym} -80 840 0 0 {name=p29 lab=r27}
C {devices/iopin.sym} -80 760 0 0 {name=p30 lab=r28}
C {devices/iopin.sym} -80 680 0 0 {name=p31 lab=r29}
C {devices/iopin.sym} -80 600 0 0 {name=p32 lab=r30}
C {devices/iopin.sym} -80 520 0 0 {name=p33 lab=r31}
C {devices/iopin.sym} -80 440 0 0 {name=p34 lab=r32}
C {devices/iopin.sym} -80 360 0 0 {name=p35 lab=r33}
C {devices/iopin.sym} -80 280 0 0 {name=p36 lab=r34}
C {devices/iopin.sym} -80 200 0 0 {name=p37 lab=r35}
C {devices/iopin.sym} -80 120 0 0 {name=p38 lab=r36}
C {devices/iopin.sym} -80 40 0 0 {name=p39 lab=r37}
C {devices/iopin.sym} 160 3100 0 1 {name=p40 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} -20 80 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} -20 160 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} -20 240 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} -20 320 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} -20 400 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} -20 480 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} -20 560 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} -20 640 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} -20 720 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} -20 800 0 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} -20 880 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} -20 960 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} -20 1360 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} -20 1520 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} -20 1680 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} -20 1840 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} -20 2160 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} -20 2320 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} -20 2480 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} -20 2560 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 2640 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} -20 2720 0 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} -20 2880 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 2960 0 0 {name=l1 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R38 W=5.73 L=1.07 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 80 0 0 {name=R37 W=5.73 L=1.07 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 160 0 0 {name=R36 W=5.73 L=1.07 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 240 0 0 {name=R35 W=5.73 L=1.07 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 320 0 0 {name=R34 W=5.73 L=1.07 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R33 W=5.73 L=1.07 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 480 0 0 {name=R32 W=5.73 L=1.07 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 560 0 0 {name=R31 W=5.73 L=1.07 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 640 0 0 {name=R30 W=5.73 L=1.07 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 720 0 0 {name=R29 W=5.73 L=1.07 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=R28 W=5.73 L=1.07 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 880 0 0 {name=R27 W=5.73 L=1.07 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 960 0 0 {name=R26 W=5.73 L=1.07 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 1040 0 0 {name=R25 W=5.73 L=1.07 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 1120 0 0 {name=R24 W=5.73 L=1.07 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=R23 W=5.73 L=1.07 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 1280 0 0 {name=R22 W=5.73 L=1.07 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 1360 0 0 {name=R21 W=5.73 L=1.07 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 1440 0 0 {name=R20 W=5.73 L=1.07 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 1520 0 0 {name=R19 W=5.73 L=1.07 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 1600 0 0 {name=R18 W=5.73 L=1.07 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 1680 0 0 {name=R17 W=5.73 L=1.07 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 1760 0 0 {name=R16 W=5.73 L=1.07 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 1840 0 0 {name=R15 W=5.73 L=1.07 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 1920 0 0 {name=R14 W=5.73 L=1.07 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 2000 0 0 {name=R13 W=5.73 L=1.07 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 2080 0 0 {name=R12 W=5.73 L=1.07 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 2160 0 0 {name=R11 W=5.73 L=1.07 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 2240 0 0 {name=R10 W=5.73 L=1.07 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 2320 0 0 {name=R9 W=5.73 L=1.07 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 2400 0 0 {name=R8 W=5.73 L=1.07 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 2480 0 0 {name=R7 W=5.73 L=1.07 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 2560 0 0 {name=R6 W=5.73 L=1.07 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 2640 0 0 {name=R5 W=5.73 L=1.07 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 2720 0 0 {name=R4 W=5.73 L=1.07 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 2800 0 0 {name=R3 W=5.73 L=1.07 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 2880 0 0 {name=R2 W=5.73 L=1.07 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 2960 0 0 {name=R1 W=5.73 L=1.07 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 -10 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 70 0 0 {name=C40 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 150 0 0 {name=C39 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 230 0 0 {name=C38 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 310 0 0 {name=C37 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 390 0 0 {name=C36 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 470 0 0 {name=C35 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 550 0 0 {name=C34 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 630 0 0 {name=C33 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 710 0 0 {name=C32 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 790 0 0 {name=C31 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 870 0 0 {name=C30 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 950 0 0 {name=C29 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 1030 0 0 {name=C28 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 1110 0 0 {name=C27 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 1190 0 0 {name=C26 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 1270 0 0 {name=C25 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 1350 0 0 {name=C24 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 1430 0 0 {name=C23 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 1510 0 0 {name=C22 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 1590 0 0 {name=C21 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 1670 0 0 {name=C20 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 1750 0 0 {name=C19 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 1830 0 0 {name=C18 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 1910 0 0 {name=C17 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 1990 0 0 {name=C16 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 2070 0 0 {name=C15 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 2150 0 0 {name=C14 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 2230 0 0 {name=C13 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 2310 0 0 {name=C12 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 2390 0 0 {name=C11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 2470 0 0 {name=C10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 2550 0 0 {name=C9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 2630 0 0 {name=C8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 2710 0 0 {name=C7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 2790 0 0 {name=C6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 2870 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 2950 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 3030 0 0 {name=C3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
