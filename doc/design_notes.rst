Design notes
============

Each entry records a design failure met while the first working converter was built, with its cause and the fix. Every figure comes from the schematic netlists, simulated by ``signoff sim`` or, where the entry names a scratch or hand run, by ngspice directly.

Frontend
--------

Tail current of 20 uA instead of 100 uA
   The pfet current source and the OTA mirror were pfet_01v8 devices with L of 0.5 um or more, whose threshold in the kit's models is about 1.0 V. Both now use pfet_01v8_lvt (about 0.43 V).

No model bin for the load switches
   pfet_01v8_lvt has no bin at L = 0.15 um (the shortest is 0.35 um). The 0.15 um load and interpolation switches stay pfet_01v8.

Bandwidth of 262 MHz at typical
   Interpolation and tap switches of 8 and 16 um put about 80 fF on every preamplifier output. They were narrowed to 2 and 4 um and R_int was shortened. The switch resistance is now part of R_int, so the full-rate averaging ratio R_load/R_int is about 1.1 instead of 2 (it stays 2 in low-power mode). The threshold error still holds in both modes (0.115 LSB at worst, frontend_dc). A 3 um switch would give a ratio of about 1.44 with 372 MHz at slow_cold, and a 4 um switch misses 350 MHz. The full-rate ratio is open until the mismatch runs of the model show its effect on INL.

Gain of 3.33 at fast_hot
   gm/Id of the input pairs falls at 85 C. The replica target drop was raised from a quarter to 2/7 of avdd, which raises every tail to about 115 uA, and the inputs became 40/0.4 um (gm/Id of 20.3 against 18.7 for 32/0.5 um). The frontend then takes 8.29 mW at typical instead of the 7.65 mW budgeted.

Replica drop error of 1.5%
   The OTA mirror was unbalanced (diode at 1.11 V against an output at 0.82 V) and the OTA gain was low. The mirror pfets now run at the current density of the source (2/2 um lvt), and the input pair is 3/3 um.

Low-power phase margin of 64 degrees
   The low-power loop has the higher gain. The compensation capacitor was raised from 2.3 pF to 3.4 pF, which gives 68.8 degrees or more at every corner.

Different results outside signoff
   A bare ngspice run gave 395 MHz where ``signoff sim`` gave 455 MHz, because signoff runs ngspice in the kit's hsa mode. Only ``signoff sim`` results are quoted.

Stale vector in an AC measurement
   ``meas ... at=$&vector`` failed after ``ac`` switched plots, because the vector lived in the operating-point plot. The value is copied into a shell variable with ``set`` first.

Comparator and correction cell
------------------------------

Hysteresis of more than 1 mV
   A NAND latch on the StrongARM outputs loaded them by its own state, so a -1 mV input resolved as the previous decision at typical. Driving the latch's pfets straight from the StrongARM outputs brought the same hysteresis back through coupling from the switching latch output. Both outputs now drive equal inverters, and only these drive the latch.

Slow second latch output
   A NOR latch with series pfets settled its second output at 0.64 ns at slow_cold. It was replaced by nfets that clear t and tb and a cross-coupled inverter pair (0.515 ns).

Simulator stop at fast_hot
   An nfet_01v8 of W = 6 um with nf = 2 (3 um fingers) stops ngspice at ff and 85 C, in a kit bin with a negative u0. The finger widths were changed, and every geometry in use was run at all three corners.

Slow clock edges
   In a scratch ngspice deck with the real loads, with pfets twice the nfets, clk_sample rose in 90 ps and clk_correct in 84 ps at typical. Pfets of about three times the nfets give 75 ps or less at every corner.

Correction output stuck high at slow_cold
   A static keeper was too strong for the two series 1 um tri-state pfets, so a onehot output stayed high, and the cell took 334 ps to go cold at typical. The keeper is now clocked and off during evaluation, and the tri-state pfets are 2 um.

Bubble testbench run time
   In hand runs at typical, a 20 ps step cap cost 351 CPU-seconds. ``.tran 50p 208.5n 0 0.5n`` gives the same codes in 176 CPU-seconds.

Encoder
-------

Undriven outputs after mapping
   ``check -assert`` reported the code outputs as undriven because Yosys did not know the directions of the kit cells' pins. The synthesis script reads the Liberty file with ``read_liberty -lib`` before the design.

Whole converter
---------------

SNDR at typical fell from 30.3 dB to 27.8 dB
   The first whole-converter sine run at typical, made before the last frontend changes (higher tail current, 40/0.4 um inputs, narrower interpolation switches), gave 30.3 dB and 9.45 mW. With the final frontend it gives 27.8 dB and 10.8 mW. The errors lie on the steep parts of the sine, so the loss is dynamic, but which of these changes caused it has not been isolated yet. The row still holds at every corner, with 0.24 dB of margin at slow_cold.

Low-power sine run longer than 15 CPU-minutes
   The transient step of 50 ps also capped the largest time step, so the 1.42 us record at 50 MS/s needed over 28,000 steps and had not finished after 25 minutes, when it was stopped. The transient step, and with it the largest time step, is now a fiftieth of the clock period, which brought a 15-conversion low-power hand run from 201 to 161 CPU-seconds. The whole low-power record then ran in 761 s in CI.
