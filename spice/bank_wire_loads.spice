* Estimated wire loads inside the comparator bank

* ngspice names a subcircuit's inner net instance.net, so these reach the nets of the schematic
* bank. Every testbench names the bank xbank.

* comparators to correction cells
cwire_t1 xbank.t1 vss 3f $ 30 um
cwire_tb1 xbank.tb1 vss 2f $ 20 um
cwire_t2 xbank.t2 vss 3f $ 30 um
cwire_tb2 xbank.tb2 vss 2f $ 20 um
cwire_t3 xbank.t3 vss 3f $ 30 um
cwire_tb3 xbank.tb3 vss 2f $ 20 um
cwire_t4 xbank.t4 vss 3f $ 30 um
cwire_tb4 xbank.tb4 vss 2f $ 20 um
cwire_t5 xbank.t5 vss 3f $ 30 um
cwire_tb5 xbank.tb5 vss 2f $ 20 um
cwire_t6 xbank.t6 vss 3f $ 30 um
cwire_tb6 xbank.tb6 vss 2f $ 20 um
cwire_t7 xbank.t7 vss 3f $ 30 um
cwire_tb7 xbank.tb7 vss 2f $ 20 um
cwire_t8 xbank.t8 vss 3f $ 30 um
cwire_tb8 xbank.tb8 vss 2f $ 20 um
cwire_t9 xbank.t9 vss 3f $ 30 um
cwire_tb9 xbank.tb9 vss 2f $ 20 um
cwire_t10 xbank.t10 vss 3f $ 30 um
cwire_tb10 xbank.tb10 vss 2f $ 20 um
cwire_t11 xbank.t11 vss 3f $ 30 um
cwire_tb11 xbank.tb11 vss 2f $ 20 um
cwire_t12 xbank.t12 vss 3f $ 30 um
cwire_tb12 xbank.tb12 vss 2f $ 20 um
cwire_t13 xbank.t13 vss 3f $ 30 um
cwire_tb13 xbank.tb13 vss 2f $ 20 um
cwire_t14 xbank.t14 vss 3f $ 30 um
cwire_tb14 xbank.tb14 vss 2f $ 20 um
cwire_t15 xbank.t15 vss 3f $ 30 um
cwire_tb15 xbank.tb15 vss 2f $ 20 um
cwire_t16 xbank.t16 vss 3f $ 30 um
cwire_tb16 xbank.tb16 vss 2f $ 20 um
cwire_t17 xbank.t17 vss 3f $ 30 um
cwire_tb17 xbank.tb17 vss 2f $ 20 um
cwire_t18 xbank.t18 vss 3f $ 30 um
cwire_tb18 xbank.tb18 vss 2f $ 20 um
cwire_t19 xbank.t19 vss 3f $ 30 um
cwire_tb19 xbank.tb19 vss 2f $ 20 um
cwire_t20 xbank.t20 vss 3f $ 30 um
cwire_tb20 xbank.tb20 vss 2f $ 20 um
cwire_t21 xbank.t21 vss 3f $ 30 um
cwire_tb21 xbank.tb21 vss 2f $ 20 um
cwire_t22 xbank.t22 vss 3f $ 30 um
cwire_tb22 xbank.tb22 vss 2f $ 20 um
cwire_t23 xbank.t23 vss 3f $ 30 um
cwire_tb23 xbank.tb23 vss 2f $ 20 um
cwire_t24 xbank.t24 vss 3f $ 30 um
cwire_tb24 xbank.tb24 vss 2f $ 20 um
cwire_t25 xbank.t25 vss 3f $ 30 um
cwire_tb25 xbank.tb25 vss 2f $ 20 um
cwire_t26 xbank.t26 vss 3f $ 30 um
cwire_tb26 xbank.tb26 vss 2f $ 20 um
cwire_t27 xbank.t27 vss 3f $ 30 um
cwire_tb27 xbank.tb27 vss 2f $ 20 um
cwire_t28 xbank.t28 vss 3f $ 30 um
cwire_tb28 xbank.tb28 vss 2f $ 20 um
cwire_t29 xbank.t29 vss 3f $ 30 um
cwire_tb29 xbank.tb29 vss 2f $ 20 um
cwire_t30 xbank.t30 vss 3f $ 30 um
cwire_tb30 xbank.tb30 vss 2f $ 20 um
cwire_t31 xbank.t31 vss 3f $ 30 um
cwire_tb31 xbank.tb31 vss 2f $ 20 um

* clock spines inside the bank
cwire_clk_sample xbank.clk_sample vss 45f $ 450 um
cwire_clk_correct xbank.clk_correct vss 45f $ 450 um
