Real-number model
=================

The real-number model in ``model/`` is a SystemVerilog description of the whole converter that runs in Icarus Verilog. It carries the records that are too long for a transistor run: the code-density ramp for DNL and INL over the mismatch samples, the 4096-point spectrum, and sweeps against input frequency. Its parameters are not typed in. Every run of the ``model`` testbench simulates the ladder, the extracted frontend, the comparators and the clock driver at its own corner and mismatch sample, fits the model to those block runs, and then runs the model. The digital half is the project's own: ``model/correction_model.sv`` for the correction cells and ``rtl/encoder.sv`` as it is synthesised.

Equations
---------

Time is in ns and voltages are differential. Preamplifiers 2 to 17 are modelled, because the dummies only terminate the averaging network. Preamplifier p serves output 2p - 3 directly, and the interpolated output 2p - 2 lies between p and p + 1.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Block
     - Equation
     - Parameters and their block run
   * - input
     - v_pin follows the source v_s(t - d_mean) through a pole of time constant tau_in
     - tau_in from the phase of the pin voltage at the input frequency (``frontend_ac``)
   * - ladder
     - ref_p = theta_p + c_p (u_p - lowpass(u_p, tau_c,p)), the feedthrough of the input into the taps as a high-pass
     - theta_p is the crossing of output 2p - 3 (``frontend_dc``). c_p and tau_c,p fit the tap difference against the pin voltage: its slope at 1 MHz and its magnitude at the input frequency (``frontend_ac``)
   * - delay
     - u_p(t) = v_pin(t - (d_p - d_mean)), the first-order term of the remaining delay
     - d_p is the phase at the input frequency that the poles leave unexplained (``frontend_ac``)
   * - preamplifier
     - y_p = A_p V_p tanh((u_p - ref_p) / V_p), then z_p follows y_p through a pole of time constant tau_p
     - A_p is the slope at the crossing and V_p the least-squares fit within 0.2 V of it (``frontend_dc``). tau_p is the -3 dB point of output over (v_pin - tap difference) (``frontend_ac``)
   * - interpolation
     - o_(2p-3) = z_p and o_(2p-2) = (z_p + z_(p+1)) / 2 - r_(2p-2)
     - r_k is the static value of the mean at output k's own threshold, so that every output crosses zero where the DC run found it
   * - comparator
     - t_k = o_k(t_edge + s) > c_k, with s = s_rise or s_fall by the direction of o_k
     - c_k from a 12-step successive approximation of all 31 comparators. s_rise and s_fall from a 6-step search of the instant at which each comparator samples a 1 V/ns ramp, from the clock edge at the pin (``comparator``)
   * - correction
     - onehot_k = t_(k-1) t_k not t_(k+1), registered on the rising edge of clk_correct, the inverted clock
     - ``model/correction_model.sv``
   * - encoder
     - ``rtl/encoder.sv``, clocked by clk
     - none

Each pole is advanced with its input taken as the parabola through its last three values, which is exact for such an input, so the step follows the input and not the time constant. The model advances the chains only at each clock edge, up to the sampling instants, in at most 40 steps a cycle of the input.

The block runs are plain ngspice decks in ``benches/model/``, which include the corner's header and the cells that signoff supplies, and the converter's estimated wire loads of the nets between blocks that each deck contains (``spice/wire_loads.spice``). Every deck drives the comparators through the inputs of ``comparator_bank``, so the block runs simulate the same bank netlist as the converter, extracted once the bank is drawn. The bank's own wiring (t, tb, clk_sample and clk_correct) comes with that netlist.

.. list-table::
   :header-rows: 1

   * - Deck
     - Contents
     - Prints or writes
   * - ``frontend_dc.sp``
     - ladder and frontend, the input ramped over 0.8 V up and down again in 0.8 us
     - the transfer of every output, read as the mean of the two directions
   * - ``frontend_ac.sp``
     - ladder, frontend and the comparator bank with the clock low, the input at each of the 16 thresholds of preamplifiers 2 to 17
     - direct output, tap difference and pin voltage from 1 MHz to 10 GHz
   * - ``comparator.sp``
     - the comparator bank, each input pair driven by one instance of the subcircuit ``probe``, which holds that comparator's offset estimate and ramp crossing time
     - offsets, sampling instants and the clock edges at the pin and at clk_sample
   * - ``kickback.sp``
     - ladder, frontend and the clocked comparator bank, static input
     - the change of every comparator input just before the fourth clock edge

Testbenches
-----------

.. list-table::
   :header-rows: 1

   * - Testbench
     - Records
     - Prints
   * - ``model``
     - block runs, then a 4096-point coherent sine of 1981 cycles (96.73 MHz at 200 MS/s) and a ramp over 36 LSB with 256 conversions a code
     - ``dnl_lsb`` and ``inl_lsb`` (code density, end-point line), ``sndr_db``, ``sfdr_dbc``, and the block figures ``threshold_rms_mv``, ``threshold_error_lsb``, ``threshold_inl_lsb``, ``gain_min`` and ``offset_sigma_mv``
   * - ``agreement``
     - block runs, the kickback deck, the sine deck on the transistors, and the model on the same source and the transistors' clock edges
     - ``sndr_gap_db``, and for each record its SNDR, the gain and delay of the ideal quantizer of the source that best explains its codes (``*_gain_db``, ``*_delay_ps``), the code error left (``*_code_error_rms_lsb``, ``*_code_error_worst_lsb``), the ideal SNDR at that gain and delay, and the ideal SNDR at the mean of the two delays (``*_ideal_common_db``)

Each record's gain and delay are fitted as the sine testbench fits them: the pair for which an ideal quantizer of gain times the source, taken at the clock edge plus the delay, gives the least rms code error, searched over one period of the input. The agreement testbench reads the gap only when the two delays agree within a quarter of 1/(N f_in) (40 ps for 64 conversions at 96.9 MHz). Delays 1/(N f_in) apart sample the same set of input phases in another order, so a quarter of that step tells a true match from an aliased one. Otherwise it prints its figures, prints no gap and fails. The ideal SNDRs are printed for information only, because on 64 conversions a few picoseconds of delay move them by tenths of a dB.

The record length and input frequency follow ``SIGNOFF_CONVERSIONS`` and ``SIGNOFF_CYCLES`` (64 and 31 by default), which ``signoff sim ... agreement --at conversions=N --at cycles=M`` sets. The cycles must be prime to the conversions and fewer than half of them.

The model takes its parameters at the input frequency of its testbench, and the tanh, poles and high-pass hold at any frequency. To sweep SNDR against input frequency for the datasheet, run

.. code-block:: sh

   make model-sweep

which runs the ``model`` testbench at typical and then ``python3 -m measure.model_bench sweep`` on its parameter file. The sweep's options are ``--frequencies`` (MHz, comma-separated), ``--conversions`` and ``--fclk-mhz``. The model's testbench top ``model/teaflash_model_tb.sv`` takes these plusargs:

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Meaning
   * - ``+parameters=FILE``
     - parameter file, one ``name index value`` a line, times in ns
   * - ``+input=sine`` or ``+input=ramp``
     - input source
   * - ``+amplitude=V``, ``+frequency_mhz=F``, ``+phase=RAD``
     - differential sine at the source
   * - ``+ramp_start=V``, ``+ramp_stop=V``
     - ramp over the whole record
   * - ``+fclk_mhz=F``, ``+clock_start_ns=T``
     - clock frequency and first rising edge (half a period by default)
   * - ``+conversions=N``, ``+skip=N``
     - conversions written, and conversions left out first
   * - ``+step_ns=T``
     - longest step of the analog chains
   * - ``+codes=FILE``
     - output, one ``conversion code`` a line

Results
-------

Every figure below comes from ``signoff sim signoff/teaflash.toml model --corner CORNER`` (``--samples 0`` for the nominal runs at slow_cold and fast_hot) or ``signoff sim signoff/teaflash.toml agreement --corner typical``, with the frontend extracted from its layout and the ladder, comparators, clock driver and correction cells from their schematics. The samples are signoff's 10 fixed-seed mismatch samples at typical.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical, nominal
     - typical, 10 samples
     - slow_cold
     - fast_hot
   * - DNL, LSB
     - 0.017
     - 0.110 to 0.214
     - 0.011
     - 0.023
   * - INL, LSB
     - 0.033
     - 0.154 to 0.316
     - 0.023
     - 0.046
   * - SNDR, 4096 points, 96.73 MHz, dB
     - 30.33
     - 29.79 to 30.30
     - 30.38
     - 30.84
   * - SFDR, dBc
     - 43.47
     - 40.79 to 43.79
     - 39.41
     - 43.15
   * - threshold error rms, mV
     - 0.40
     - 0.92 to 2.46, mean 1.57
     - 0.27
     - 0.53
   * - largest threshold error, LSB
     - 0.052
     - 0.092 to 0.193
     - 0.034
     - 0.068
   * - threshold INL, LSB
     - 0.034
     - 0.090 to 0.232
     - 0.023
     - 0.044
   * - comparator offset sigma, mV
     - 0.03
     - 3.50 to 4.73, mean 4.14
     - 0.00
     - 0.05
   * - clock edge at the pin to clk_sample, ps
     - 280
     - 278 to 281
     - 340
     - 240
   * - clock edge at the pin to the sampling instant, ps
     - 323
     - 322 to 327
     - 391
     - 279
   * - preamplifier pole, ps
     - 551 to 635
     - 549 to 639
     - 636 to 727
     - 472 to 550

An ideal quantizer of the same sine gives 30.92 dB. The model at typical loses 0.59 dB to it, nearly all through the feedthrough into the ladder taps: scratch runs of the model on the parameters of the typical run give 30.98 dB with the feedthrough taken out, and 31.18 dB with the output poles taken out.

At typical (``signoff sim signoff/teaflash.toml agreement --corner typical``, frontend extracted, ladder, comparator bank and encoder from their schematics), the agreement testbench gives 31.119 dB on the transistors and 31.389 dB on the model, a gap of 0.270 dB, and 4 of the 64 codes differ. The fitted gains are −0.565 and −0.517 dB and the delays −381.8 and −402.5 ps, 20.6 ps apart against the 40 ps allowed. Both delays are taken from the source, so they include the 80 ps input pole ahead of the pins, which the sine testbench's fit to the pin voltage does not see (−299 ps). The code error left is 0.003 LSB rms on the transistors and zero on the model. The ideal SNDRs are 31.214 and 31.389 dB at each record's own gain and delay, and 31.241 and 31.552 dB at the common delay of −392.1 ps. The kickback that a conversion leaves at the comparator inputs is at most 0.036 LSB at the thresholds within 2 LSB of the input.

Longer record and other input frequencies
-----------------------------------------

A 64-conversion record is a poor estimate of SNDR. An ideal quantizer of the −0.5 dBFS source reads anything from 30.3 to 31.7 dB on 64 conversions at 96.9 MHz, depending on where the samples fall within one phase step of 1/(64 f_in) (161 ps), and 29.6 to 32.0 dB at the typical effective gain of −0.51 dB. The transistor figure of the sine testbench can therefore stand up to about 1 dB above or below what a long record gives, and the model's 4096-point figure is the better estimate of the converter's SNDR.

``make long-sine`` runs the agreement testbench on 256 conversions of 123 cycles (96.09 MHz) at typical, outside CI. The run below (``signoff sim signoff/teaflash.toml agreement --corner typical --at conversions=256 --at cycles=123``) simulated the frontend extracted from its layout and the ladder, comparator bank and encoder from their schematics. The transistor sine took 1207 CPU-s (4.6 CPU-s a conversion).

.. list-table::
   :header-rows: 1

   * - Figure
     - transistors
     - model
   * - SNDR, dB
     - 30.48
     - 30.40
   * - effective gain, dB
     - −0.526
     - −0.544
   * - effective delay, ps
     - −399.4
     - −395.6
   * - code error left, rms and worst, LSB
     - 0.010, 0.078
     - 0.004, 0.033
   * - ideal SNDR at that gain and delay, dB
     - 30.63
     - 30.41
   * - ideal SNDR at the common delay of −397.5 ps, dB
     - 30.64
     - 30.43

The gap is 0.084 dB, and 12 of the 256 codes differ. On 256 conversions the transistors lose 0.15 dB to the ideal quantizer at their own gain and delay, and the model 0.01 dB.

``make agreement-frequencies`` runs the agreement testbench at 13 and 23 cycles in 64 conversions (40.6 and 71.9 MHz). At 71.9 MHz (``--at cycles=23``, same netlists as above) the transistors give 31.037 dB and the model 30.764 dB, a gap of 0.273 dB, with 6 codes different. The gains are −0.346 and −0.400 dB, the delays −413.8 and −409.7 ps (4.2 ps apart), and the ideal SNDRs at the common delay 31.037 and 31.113 dB. The run at 40.6 MHz has not been made yet.

In low-power mode (``signoff sim signoff/teaflash.toml model --corner typical --samples 0 --at lowpower=1``, 50 MS/s and 24.18 MHz) the model gives 31.18 dB of SNDR, 43.40 dBc of SFDR, a DNL of 0.033 LSB and an INL of 0.069 LSB, and its block runs give a threshold error of 0.108 LSB, a threshold INL of 0.070 LSB and a smallest gain of 4.68, with preamplifier poles of 1880 to 2164 ps.

Planted fault
-------------

``tests/faults/ladder_segment_narrow.patch`` draws the ladder segment from r18 to r19 at the 1.41 um kit width instead of 5.73 um. The model then reads a DNL of 0.716 LSB and an INL of 0.952 LSB at typical without mismatch (a scratch configuration that took the patched ladder netlist, ``signoff sim ... model --corner typical --samples 0``), so row ``model_dnl_nominal`` fails.

Run time
--------

One run of the ``model`` testbench took 90 to 190 CPU-s in the runs above, while other simulations shared the machine: the ramp deck 5 to 12 s, the AC deck 23 to 91 s, the comparator deck 30 to 60 s, the 4096-point sine in Icarus 19 to 32 s and the ramp of 9216 conversions 5 to 9 s. The agreement testbench took 580 CPU-s, 444 of them in the transistor sine and 44 in the kickback deck.
