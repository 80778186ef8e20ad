Corner crossings
================

The sign-off corners pair slow transistors with a low supply, cold, and high resistance and capacitance, and fast transistors with a high supply, heat, and low resistance and capacitance. The specified ranges allow other combinations, so the shortest testbench of each block is also run once at the crossings below, outside CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - slow_hot_low
     - ss
     - 1.7 V
     - 85 C
     - typical
   * - fast_hot_low
     - ff
     - 1.7 V
     - 85 C
     - typical
   * - fast_cold_high
     - ff
     - 1.9 V
     - -40 C
     - typical
   * - slow_passives_low
     - ss
     - 1.7 V
     - -40 C
     - low
   * - fast_passives_high
     - ff
     - 1.9 V
     - 85 C
     - high

Running them
------------

.. code-block:: sh

   make crossings

The target runs ``comparator`` and ``bubble``, then ``bias_loop``, ``bias_headroom``, ``startup``, ``frontend_dc`` and ``frontend_ac`` in both modes, then ``frontend_tran`` at full rate, at every crossing, two simulations at a time. The dynamic error is larger at full rate, and ``frontend_tran`` is the longest of these testbenches (288 s in a first run at slow_hot_low, full rate). Its configuration, ``crossings/teaflash_crossings.toml``, lists the same testbenches and cells as ``signoff/teaflash.toml``, with the frontend and the comparator bank extracted from their layouts (the figures below were recorded when it held every block as its schematic), these corners and no rows, so ``signoff sim`` prints every figure and judges none, and CI never runs it. Compare the figures with the rows of the sign-off configuration. The runs are in ``build/crossings``.

Results
-------

The figures below come from one run of each of the three ``signoff sim`` commands of ``make crossings``, made while ``frontend_tran`` recorded 48 conversions (it now records 35), on the schematic netlists, with the comparator of 8/0.5 um input devices and the frontend with a MIM capacitor at every ladder tap. The commands ran with ``-j 1`` beside other simulations, which changes no figure, and the ``frontend_tran`` run at fast_passives_high was made by the same command with ``--corner fast_passives_high`` (in ``build/crossings/dynamic2``), because the first command was stopped before it reached that corner. Where a row has two modes, the figures are full rate, then low power.

.. list-table::
   :header-rows: 1
   :widths: 30 12 11 11 11 11 11

   * - Figure (testbench)
     - Limit
     - slow_hot_low
     - fast_hot_low
     - fast_cold_high
     - slow_passives_low
     - fast_passives_high
   * - Comparator decision for 1 mV (``comparator``)
     - at most 0.6 ns
     - 0.44 ns
     - 0.34 ns
     - 0.25 ns
     - 0.51 ns
     - 0.29 ns
   * - Miscorrected words (``bubble``)
     - 0
     - 0 of 37
     - 0 of 37
     - 0 of 37
     - 0 of 37
     - 0 of 37
   * - Bias loop phase margin (``bias_loop``)
     - at least 60 degrees
     - 89.5, 77.2
     - 87.1, 77.6
     - 84.3, 70.4
     - 90.9, 72.1
     - 86.5, 76.8
   * - Replica drop error (``bias_loop``)
     - at most 2%
     - 0.94, 0.49%
     - 0.43, 0.67%
     - 0.21, 0.30%
     - 1.52, 0.35%
     - 0.28, 0.72%
   * - OTA output device out of triode (``bias_headroom``)
     - at least 50 mV
     - **26**, 326 mV
     - 149, 148 mV
     - 205, 405 mV
     - **-8**, 243 mV
     - 233, 126 mV
   * - Bias start-up to 1% (``startup``)
     - at most 1000 ns
     - 370, 228 ns
     - 322, 183 ns
     - 249, 173 ns
     - 279, 202 ns
     - 321, 183 ns
   * - Threshold error before mismatch (``frontend_dc``)
     - at most 0.25 LSB
     - 0.048, 0.117
     - 0.060, 0.115
     - 0.050, 0.099
     - 0.030, 0.102
     - 0.076, 0.115
   * - Smallest gain at a threshold (``frontend_dc``)
     - at least 3.5
     - 3.60, 4.01
     - 3.62, 4.01
     - 4.81, 5.48
     - 4.32, 4.90
     - 4.02, 4.47
   * - Bandwidth (``frontend_ac``)
     - at least 350 MHz, 90 MHz
     - 393, 129 MHz
     - 411, 134 MHz
     - 454, 150 MHz
     - 494, 175 MHz
     - 364, 114 MHz
   * - Direct against interpolated delay, full rate (``frontend_ac``)
     - at most 20 ps
     - 13.0 ps
     - 12.7 ps
     - 13.3 ps
     - 10.3 ps
     - 16.3 ps
   * - Dynamic threshold error, rms and worst, full rate (``frontend_tran``)
     - at most 0.15, 0.35 LSB
     - **0.256, 0.475**
     - **0.228, 0.447**
     - **0.199, 0.359**
     - **0.170**, 0.321
     - **0.293, 0.521**

Figures in bold miss their row. The OTA of the bias loop leaves the 50 mV margin out of triode at slow_hot_low and slow_passives_low at full rate, which the sign-off corners do not show, and it is listed as open. The dynamic threshold error misses its rows at the sign-off corners too, as the design notes record, and is open there. With the common gain of the frontend's pole taken out (``gain_removed_rms_lsb`` and ``gain_removed_worst_lsb``), it reads 0.075 to 0.094 LSB rms and 0.166 to 0.221 LSB worst at these crossings. Every other block works and meets its rows at every crossing.
