* teaflash comparator bank

.include comparator.spice
.include ../build/netlist/bubble_and3.spice
.include ../build/netlist/clock_driver.spice

* one column: StrongARM, SR latch and the clocked AND cell of its thermometer position
.subckt bank_column dvdd vss clk_sample clk_correct clk_correct_n inp inn t_below tb_above t tb onehot
xcomparator dvdd vss clk_sample inp inn t tb comparator
xcorrection dvdd vss clk_correct clk_correct_n t_below t tb_above onehot bubble_and3
.ends bank_column

.subckt comparator_bank dvdd vss clk
+ inp1 inp2 inp3 inp4 inp5 inp6 inp7 inp8 inp9 inp10 inp11 inp12 inp13 inp14 inp15 inp16 inp17 inp18 inp19 inp20 inp21 inp22 inp23 inp24 inp25 inp26 inp27 inp28 inp29 inp30 inp31
+ inn1 inn2 inn3 inn4 inn5 inn6 inn7 inn8 inn9 inn10 inn11 inn12 inn13 inn14 inn15 inn16 inn17 inn18 inn19 inn20 inn21 inn22 inn23 inn24 inn25 inn26 inn27 inn28 inn29 inn30 inn31
+ onehot1 onehot2 onehot3 onehot4 onehot5 onehot6 onehot7 onehot8 onehot9 onehot10 onehot11 onehot12 onehot13 onehot14 onehot15 onehot16 onehot17 onehot18 onehot19 onehot20 onehot21 onehot22 onehot23 onehot24 onehot25 onehot26 onehot27 onehot28 onehot29 onehot30 onehot31
+ clk_encode

* clock driver at the column 1 end
xclock dvdd vss clk clk_sample clk_correct clk_encode clk_correct_n clock_driver

* columns, t0 and tb32 tied high
xcolumn1 dvdd vss clk_sample clk_correct clk_correct_n inp1 inn1 dvdd tb2 t1 tb1 onehot1 bank_column
xcolumn2 dvdd vss clk_sample clk_correct clk_correct_n inp2 inn2 t1 tb3 t2 tb2 onehot2 bank_column
xcolumn3 dvdd vss clk_sample clk_correct clk_correct_n inp3 inn3 t2 tb4 t3 tb3 onehot3 bank_column
xcolumn4 dvdd vss clk_sample clk_correct clk_correct_n inp4 inn4 t3 tb5 t4 tb4 onehot4 bank_column
xcolumn5 dvdd vss clk_sample clk_correct clk_correct_n inp5 inn5 t4 tb6 t5 tb5 onehot5 bank_column
xcolumn6 dvdd vss clk_sample clk_correct clk_correct_n inp6 inn6 t5 tb7 t6 tb6 onehot6 bank_column
xcolumn7 dvdd vss clk_sample clk_correct clk_correct_n inp7 inn7 t6 tb8 t7 tb7 onehot7 bank_column
xcolumn8 dvdd vss clk_sample clk_correct clk_correct_n inp8 inn8 t7 tb9 t8 tb8 onehot8 bank_column
xcolumn9 dvdd vss clk_sample clk_correct clk_correct_n inp9 inn9 t8 tb10 t9 tb9 onehot9 bank_column
xcolumn10 dvdd vss clk_sample clk_correct clk_correct_n inp10 inn10 t9 tb11 t10 tb10 onehot10 bank_column
xcolumn11 dvdd vss clk_sample clk_correct clk_correct_n inp11 inn11 t10 tb12 t11 tb11 onehot11 bank_column
xcolumn12 dvdd vss clk_sample clk_correct clk_correct_n inp12 inn12 t11 tb13 t12 tb12 onehot12 bank_column
xcolumn13 dvdd vss clk_sample clk_correct clk_correct_n inp13 inn13 t12 tb14 t13 tb13 onehot13 bank_column
xcolumn14 dvdd vss clk_sample clk_correct clk_correct_n inp14 inn14 t13 tb15 t14 tb14 onehot14 bank_column
xcolumn15 dvdd vss clk_sample clk_correct clk_correct_n inp15 inn15 t14 tb16 t15 tb15 onehot15 bank_column
xcolumn16 dvdd vss clk_sample clk_correct clk_correct_n inp16 inn16 t15 tb17 t16 tb16 onehot16 bank_column
xcolumn17 dvdd vss clk_sample clk_correct clk_correct_n inp17 inn17 t16 tb18 t17 tb17 onehot17 bank_column
xcolumn18 dvdd vss clk_sample clk_correct clk_correct_n inp18 inn18 t17 tb19 t18 tb18 onehot18 bank_column
xcolumn19 dvdd vss clk_sample clk_correct clk_correct_n inp19 inn19 t18 tb20 t19 tb19 onehot19 bank_column
xcolumn20 dvdd vss clk_sample clk_correct clk_correct_n inp20 inn20 t19 tb21 t20 tb20 onehot20 bank_column
xcolumn21 dvdd vss clk_sample clk_correct clk_correct_n inp21 inn21 t20 tb22 t21 tb21 onehot21 bank_column
xcolumn22 dvdd vss clk_sample clk_correct clk_correct_n inp22 inn22 t21 tb23 t22 tb22 onehot22 bank_column
xcolumn23 dvdd vss clk_sample clk_correct clk_correct_n inp23 inn23 t22 tb24 t23 tb23 onehot23 bank_column
xcolumn24 dvdd vss clk_sample clk_correct clk_correct_n inp24 inn24 t23 tb25 t24 tb24 onehot24 bank_column
xcolumn25 dvdd vss clk_sample clk_correct clk_correct_n inp25 inn25 t24 tb26 t25 tb25 onehot25 bank_column
xcolumn26 dvdd vss clk_sample clk_correct clk_correct_n inp26 inn26 t25 tb27 t26 tb26 onehot26 bank_column
xcolumn27 dvdd vss clk_sample clk_correct clk_correct_n inp27 inn27 t26 tb28 t27 tb27 onehot27 bank_column
xcolumn28 dvdd vss clk_sample clk_correct clk_correct_n inp28 inn28 t27 tb29 t28 tb28 onehot28 bank_column
xcolumn29 dvdd vss clk_sample clk_correct clk_correct_n inp29 inn29 t28 tb30 t29 tb29 onehot29 bank_column
xcolumn30 dvdd vss clk_sample clk_correct clk_correct_n inp30 inn30 t29 tb31 t30 tb30 onehot30 bank_column
xcolumn31 dvdd vss clk_sample clk_correct clk_correct_n inp31 inn31 t30 dvdd t31 tb31 onehot31 bank_column
.ends comparator_bank
