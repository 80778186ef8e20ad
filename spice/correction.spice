* teaflash bubble correction array

.include ../build/netlist/bubble_and3.spice

.subckt correction dvdd vss clk_correct
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31
+ onehot1 onehot2 onehot3 onehot4 onehot5 onehot6 onehot7 onehot8 onehot9 onehot10 onehot11 onehot12 onehot13 onehot14 onehot15 onehot16 onehot17 onehot18 onehot19 onehot20 onehot21 onehot22 onehot23 onehot24 onehot25 onehot26 onehot27 onehot28 onehot29 onehot30 onehot31

* feed cell k from t(k-1), t(k) and tb(k+1), with t0 and tb32 tied high
xcell1 dvdd vss clk_correct dvdd t1 tb2 onehot1 bubble_and3
xcell2 dvdd vss clk_correct t1 t2 tb3 onehot2 bubble_and3
xcell3 dvdd vss clk_correct t2 t3 tb4 onehot3 bubble_and3
xcell4 dvdd vss clk_correct t3 t4 tb5 onehot4 bubble_and3
xcell5 dvdd vss clk_correct t4 t5 tb6 onehot5 bubble_and3
xcell6 dvdd vss clk_correct t5 t6 tb7 onehot6 bubble_and3
xcell7 dvdd vss clk_correct t6 t7 tb8 onehot7 bubble_and3
xcell8 dvdd vss clk_correct t7 t8 tb9 onehot8 bubble_and3
xcell9 dvdd vss clk_correct t8 t9 tb10 onehot9 bubble_and3
xcell10 dvdd vss clk_correct t9 t10 tb11 onehot10 bubble_and3
xcell11 dvdd vss clk_correct t10 t11 tb12 onehot11 bubble_and3
xcell12 dvdd vss clk_correct t11 t12 tb13 onehot12 bubble_and3
xcell13 dvdd vss clk_correct t12 t13 tb14 onehot13 bubble_and3
xcell14 dvdd vss clk_correct t13 t14 tb15 onehot14 bubble_and3
xcell15 dvdd vss clk_correct t14 t15 tb16 onehot15 bubble_and3
xcell16 dvdd vss clk_correct t15 t16 tb17 onehot16 bubble_and3
xcell17 dvdd vss clk_correct t16 t17 tb18 onehot17 bubble_and3
xcell18 dvdd vss clk_correct t17 t18 tb19 onehot18 bubble_and3
xcell19 dvdd vss clk_correct t18 t19 tb20 onehot19 bubble_and3
xcell20 dvdd vss clk_correct t19 t20 tb21 onehot20 bubble_and3
xcell21 dvdd vss clk_correct t20 t21 tb22 onehot21 bubble_and3
xcell22 dvdd vss clk_correct t21 t22 tb23 onehot22 bubble_and3
xcell23 dvdd vss clk_correct t22 t23 tb24 onehot23 bubble_and3
xcell24 dvdd vss clk_correct t23 t24 tb25 onehot24 bubble_and3
xcell25 dvdd vss clk_correct t24 t25 tb26 onehot25 bubble_and3
xcell26 dvdd vss clk_correct t25 t26 tb27 onehot26 bubble_and3
xcell27 dvdd vss clk_correct t26 t27 tb28 onehot27 bubble_and3
xcell28 dvdd vss clk_correct t27 t28 tb29 onehot28 bubble_and3
xcell29 dvdd vss clk_correct t28 t29 tb30 onehot29 bubble_and3
xcell30 dvdd vss clk_correct t29 t30 tb31 onehot30 bubble_and3
xcell31 dvdd vss clk_correct t30 t31 dvdd onehot31 bubble_and3
.ends correction
