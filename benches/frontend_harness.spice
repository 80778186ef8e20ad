* Frontend testbench harness

* ladder ends and input through their source resistance
rtop top r38 10
rbot bot r0 10
rp sp vinp 50
rn sn vinn 50

* reference ladder
xladder r38 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31 r32 r33 r34 r35 r36 r37 0 ladder

* comparator loads, clock held low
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
