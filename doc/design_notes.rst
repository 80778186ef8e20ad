Design notes
============

Each entry records a design failure met while the first working converter was built, with its cause and the fix. Figures come from ``signoff sim`` runs of the schematic netlists unless the entry says otherwise.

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

Encoder
-------

Undriven outputs after mapping
   ``check -assert`` reported the code outputs as undriven because Yosys did not know the directions of the kit cells' pins. The synthesis script reads the Liberty file with ``read_liberty -lib`` before the design.

Whole converter
---------------

Low-power sine run longer than 15 CPU-minutes
   The transient step of 50 ps also capped the largest time step, so the 1.42 us record at 50 MS/s needed over 28,000 steps and ran for more than 25 minutes. The transient step, and with it the largest time step, is now a fiftieth of the clock period, which brought a 15-conversion low-power run from 201 to 161 CPU-seconds. The low-power record still runs for about 15 CPU-minutes.
