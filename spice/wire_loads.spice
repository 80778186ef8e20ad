* Estimated wire loads of teaflash

* Kit-free capacitors for wiring that is not drawn, at 0.1 fF/um of assumed length. The wiring
* inside the frontend comes from its extracted layout.

* ladder taps up to the frontend pins
cwire_r2 r2 vss 6f $ 60 um
cwire_r4 r4 vss 6f $ 60 um
cwire_r6 r6 vss 6f $ 60 um
cwire_r8 r8 vss 6f $ 60 um
cwire_r10 r10 vss 6f $ 60 um
cwire_r12 r12 vss 6f $ 60 um
cwire_r14 r14 vss 6f $ 60 um
cwire_r16 r16 vss 6f $ 60 um
cwire_r18 r18 vss 6f $ 60 um
cwire_r20 r20 vss 6f $ 60 um
cwire_r22 r22 vss 6f $ 60 um
cwire_r24 r24 vss 6f $ 60 um
cwire_r26 r26 vss 6f $ 60 um
cwire_r28 r28 vss 6f $ 60 um
cwire_r30 r30 vss 6f $ 60 um
cwire_r32 r32 vss 6f $ 60 um
cwire_r34 r34 vss 6f $ 60 um
cwire_r36 r36 vss 6f $ 60 um
cwire_r19 r19 vss 25f $ 250 um
* frontend to comparators
cwire_outp1 outp1 vss 4f $ 40 um
cwire_outn1 outn1 vss 4f $ 40 um
cwire_outp2 outp2 vss 4f $ 40 um
cwire_outn2 outn2 vss 4f $ 40 um
cwire_outp3 outp3 vss 4f $ 40 um
cwire_outn3 outn3 vss 4f $ 40 um
cwire_outp4 outp4 vss 4f $ 40 um
cwire_outn4 outn4 vss 4f $ 40 um
cwire_outp5 outp5 vss 4f $ 40 um
cwire_outn5 outn5 vss 4f $ 40 um
cwire_outp6 outp6 vss 4f $ 40 um
cwire_outn6 outn6 vss 4f $ 40 um
cwire_outp7 outp7 vss 4f $ 40 um
cwire_outn7 outn7 vss 4f $ 40 um
cwire_outp8 outp8 vss 4f $ 40 um
cwire_outn8 outn8 vss 4f $ 40 um
cwire_outp9 outp9 vss 4f $ 40 um
cwire_outn9 outn9 vss 4f $ 40 um
cwire_outp10 outp10 vss 4f $ 40 um
cwire_outn10 outn10 vss 4f $ 40 um
cwire_outp11 outp11 vss 4f $ 40 um
cwire_outn11 outn11 vss 4f $ 40 um
cwire_outp12 outp12 vss 4f $ 40 um
cwire_outn12 outn12 vss 4f $ 40 um
cwire_outp13 outp13 vss 4f $ 40 um
cwire_outn13 outn13 vss 4f $ 40 um
cwire_outp14 outp14 vss 4f $ 40 um
cwire_outn14 outn14 vss 4f $ 40 um
cwire_outp15 outp15 vss 4f $ 40 um
cwire_outn15 outn15 vss 4f $ 40 um
cwire_outp16 outp16 vss 4f $ 40 um
cwire_outn16 outn16 vss 4f $ 40 um
cwire_outp17 outp17 vss 4f $ 40 um
cwire_outn17 outn17 vss 4f $ 40 um
cwire_outp18 outp18 vss 4f $ 40 um
cwire_outn18 outn18 vss 4f $ 40 um
cwire_outp19 outp19 vss 4f $ 40 um
cwire_outn19 outn19 vss 4f $ 40 um
cwire_outp20 outp20 vss 4f $ 40 um
cwire_outn20 outn20 vss 4f $ 40 um
cwire_outp21 outp21 vss 4f $ 40 um
cwire_outn21 outn21 vss 4f $ 40 um
cwire_outp22 outp22 vss 4f $ 40 um
cwire_outn22 outn22 vss 4f $ 40 um
cwire_outp23 outp23 vss 4f $ 40 um
cwire_outn23 outn23 vss 4f $ 40 um
cwire_outp24 outp24 vss 4f $ 40 um
cwire_outn24 outn24 vss 4f $ 40 um
cwire_outp25 outp25 vss 4f $ 40 um
cwire_outn25 outn25 vss 4f $ 40 um
cwire_outp26 outp26 vss 4f $ 40 um
cwire_outn26 outn26 vss 4f $ 40 um
cwire_outp27 outp27 vss 4f $ 40 um
cwire_outn27 outn27 vss 4f $ 40 um
cwire_outp28 outp28 vss 4f $ 40 um
cwire_outn28 outn28 vss 4f $ 40 um
cwire_outp29 outp29 vss 4f $ 40 um
cwire_outn29 outn29 vss 4f $ 40 um
cwire_outp30 outp30 vss 4f $ 40 um
cwire_outn30 outn30 vss 4f $ 40 um
cwire_outp31 outp31 vss 4f $ 40 um
cwire_outn31 outn31 vss 4f $ 40 um
* correction cells to encoder
cwire_onehot1 onehot1 vss 12f $ 120 um
cwire_onehot2 onehot2 vss 12f $ 120 um
cwire_onehot3 onehot3 vss 12f $ 120 um
cwire_onehot4 onehot4 vss 12f $ 120 um
cwire_onehot5 onehot5 vss 12f $ 120 um
cwire_onehot6 onehot6 vss 12f $ 120 um
cwire_onehot7 onehot7 vss 12f $ 120 um
cwire_onehot8 onehot8 vss 12f $ 120 um
cwire_onehot9 onehot9 vss 12f $ 120 um
cwire_onehot10 onehot10 vss 12f $ 120 um
cwire_onehot11 onehot11 vss 12f $ 120 um
cwire_onehot12 onehot12 vss 12f $ 120 um
cwire_onehot13 onehot13 vss 12f $ 120 um
cwire_onehot14 onehot14 vss 12f $ 120 um
cwire_onehot15 onehot15 vss 12f $ 120 um
cwire_onehot16 onehot16 vss 12f $ 120 um
cwire_onehot17 onehot17 vss 12f $ 120 um
cwire_onehot18 onehot18 vss 12f $ 120 um
cwire_onehot19 onehot19 vss 12f $ 120 um
cwire_onehot20 onehot20 vss 12f $ 120 um
cwire_onehot21 onehot21 vss 12f $ 120 um
cwire_onehot22 onehot22 vss 12f $ 120 um
cwire_onehot23 onehot23 vss 12f $ 120 um
cwire_onehot24 onehot24 vss 12f $ 120 um
cwire_onehot25 onehot25 vss 12f $ 120 um
cwire_onehot26 onehot26 vss 12f $ 120 um
cwire_onehot27 onehot27 vss 12f $ 120 um
cwire_onehot28 onehot28 vss 12f $ 120 um
cwire_onehot29 onehot29 vss 12f $ 120 um
cwire_onehot30 onehot30 vss 12f $ 120 um
cwire_onehot31 onehot31 vss 12f $ 120 um
* clock in and encoder clock out
cwire_clk clk vss 5f $ 50 um
cwire_clk_encode clk_encode vss 15f $ 150 um
* bias_out and bias_in meet 5 um apart on the frontend's top edge
cwire_tail_gate tail_gate vss 1f $ 10 um

