# teaflash

teaflash is a 5-bit, 200 MS/s flash ADC for the baseband receiver of a SKY130 radio. It converts a 0.8 Vpp differential input centred on a 1.1 V common mode, and a static pin (`lowpower`) selects a 50 MS/s mode that scales the frontend bias currents by a quarter. It runs from 1.7 to 1.9 V over -40 to 85 C. The clock and the two ladder ends come from outside.

A res_high_po ladder, with a MIM capacitor on every tap against reference feedthrough, sets the references of twenty resistive-load preamplifiers with nfet_01v8_lvt input pairs, whose tails come from a replica bias loop around a five-transistor OTA. A switched 2x resistive interpolation network with two dummy preamplifiers at each end gives 31 differential outputs to StrongARM comparators with latches. Each thermometer position then drives a clocked 3-input AND cell, t(k-1)·t(k)·not t(k+1), at transistor level. This cell removes single bubbles and resynchronizes the one-hot word, in place of separate gates and flip-flops. A synthesised encoder (sky130_fd_sc_hd) turns the one-hot word into Gray code, registers it, and registers the binary code one cycle later.

```
 vinp, vinn ───────────────────────────────┐
                                            ▼
 vref_top ─ ladder (38 segments) ─ taps ─► frontend: 20 preamplifiers, interpolation ─► 31 outputs
 vref_bot ─┘          └ tap 19 (1.1 V) ─► replica bias and OTA ─► tail bias                 │
                                                                                             ▼
 clk ─► clock_driver ─ clk_sample ──► 31 comparators (StrongARM and latch) ─► t, tb
                    ├─ clk_correct ─► 31 bubble_and3 cells ─► onehot[31:1]
                    └─ clk_encode ──► encoder (Gray register, binary register) ─► code[4:0]
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | analog input | 0.8 Vpp differential, 1.1 V common mode |
| vref_top, vref_bot | analog input | ladder ends at the pins, 1.3375 V and 0.8625 V, from sources of 10 Ohm or less |
| clk | input | sample clock, 200 MHz (50 MHz in low-power mode), CMOS levels, 45 to 55% high time |
| lowpower | input | static, high selects the 50 MS/s mode |
| rst_n | input | asynchronous encoder reset, active low |
| code[4:0] | output | binary code, two cycles after the sampling edge |
| avdd | supply | 1.7 to 1.9 V, ladder side (frontend) |
| dvdd | supply | 1.7 to 1.9 V, comparators, correction cells, clock driver, encoder |
| vss | ground | common ground |

The code of the sample taken at rising edge n of clk is valid from shortly after edge n + 2 until edge n + 3. At power-up the bias loop needs its start-up time (row `bias_startup`, at most 444 ns in the CI run) before codes are valid. After a change of `lowpower` the tail line settles to 1% within 131 ns (rows `mode_change_to_lowpower` and `mode_change_to_fullrate`).

## Results

The converter's SNDR at 200 MS/s near Nyquist is best read on the model's 4096-point record. A 64-conversion record, as the transistor sine testbench takes, gives an ideal quantizer alone 30.3 to 31.5 dB depending on where the samples fall (teaflash architecture, section Budgets), so the transistor figure carries that spread. ENOB is (SNDR - 1.76 dB) / 6.02 dB.

| Corner | Model, 4096 points | Transistors, 64 points, schematic bank | Transistors, 64 points, extracted bank |
|---|---|---|---|
| typical | 30.31 dB, ENOB 4.74 | 31.1 dB, ENOB 4.87 | 30.28 dB, ENOB 4.74 |
| slow_cold | 30.46 dB, ENOB 4.77 | 30.6 dB, ENOB 4.79 | not run |
| fast_hot | 30.67 dB, ENOB 4.80 | 31.6 dB, ENOB 4.96 | not run |

The model figures come from `signoff sim signoff/teaflash.toml model --corner CORNER --samples 0`, whose block runs simulate the extracted frontend and comparator bank. The schematic-bank column is the sine testbench of the CI run below. The extracted-bank column is `signoff sim signoff/teaflash.toml sine --corner typical`, with the frontend and the bank extracted and the ladder and encoder from their schematics. The bank will be redrawn (design review, case Y1), so these runs will be repeated.

Every figure below comes from the `signoff run` that `make test` made when `.ci/run` was run on a clean clone of this design at the commit that added the real-number model (its tables are `build/signoff/teaflash/spec/table.md` and `build/signoff/frontend/spec/table.md`). Every testbench that contains the frontend (sine, ramp, midramp, midscale, mode_change, bias_loop, startup, frontend_dc, frontend_ac, frontend_tran and noise) simulates its netlist extracted from the drawn layout, with capacitance only. The ladder, comparators, correction cells, clock driver and encoder are simulated from their schematics with estimated wire loads, and so are the replica and OTA in bias_headroom. The model rows come from the real-number model, fitted at each corner and mismatch sample to block runs of the same netlists. Corners are typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.7 V, -40 C, high resistance and capacitance) and fast_hot (ff, 1.9 V, 85 C, low resistance and capacitance). An empty cell is a corner that the row does not ask for. Two values in a cell are full rate and low power. Rows marked open are listed, with their reasons, in `signoff/pending`. The datasheet (`doc/datasheet.rst`) lists every row with its margin, and its plots.

| Row | Limit | typical | slow_cold | fast_hot | Testbench |
|---|---|---|---|---|---|
| SNDR at 200 MS/s, 96.9 MHz input at -0.5 dBFS | at least 27 dB | 31.1 dB | 30.6 dB | 31.6 dB | sine |
| SNDR at 200 MS/s, margin for mismatch | at least 29 dB | 31.1 dB | 30.6 dB | 31.6 dB | sine |
| Loss to an ideal quantizer of the same sampled input | at most 1 dB | -0.32 dB | 0.17 dB | -0.77 dB | sine |
| SNDR at 50 MS/s, low-power mode, 24.2 MHz input | at least 28 dB | 31.6 dB | | | sine |
| Power at 200 MS/s, ladder and encoder included | at most 15 mW | 13.3 mW | | | sine |
| Power at 50 MS/s, low-power mode | at most 4 mW | 3.71 mW | | | sine |
| DNL, worst of 10 mismatch samples | at most 0.5 LSB | 0.214 LSB | | | model |
| INL, end-point line, worst of 10 mismatch samples | at most 0.5 LSB | 0.316 LSB | | | model |
| DNL before mismatch | at most 0.5 LSB | 0.017 LSB | 0.011 LSB | 0.023 LSB | model |
| SFDR at 200 MS/s, 4096 points near Nyquist (stretch) | at least 36 dBc | 43.5 dBc | 39.4 dBc | 43.1 dBc | model |
| Model against transistors, SNDR at 200 MS/s | at most 1.5 dB | 0.037 dB | | | agreement |
| Codes never produced within 1 LSB of the ideal code, full-scale ramp | 0 | 0 | 0 | 0 | ramp |
| Code error, 1 LSB ramp across threshold 16 | at most 1 LSB | 0 | 0 | 0 | midramp |
| Code error half an LSB either side of threshold 16, 45% and 55% clock high time | 0 | 0, 0 | 0, 0 | 0, 0 | midscale |
| Ladder span at the pins, 10 Ohm sources | 472.6 to 477.4 mV | 473.1 mV | 473.3 mV | 472.9 mV | sine |
| Miscorrected words, a single bubble at every position | 0 | 0 of 37 | 0 of 37 | 0 of 37 | bubble |
| The same at 45% and 55% clock high time | 0 | 0, 0 | 0, 0 | 0, 0 | bubble |
| Bias loop phase margin | at least 60 degrees | 86.4, 74.1 | 86.3, 71.4 | 86.9, 76.4 | bias_loop |
| Bias start-up to 1% | at most 1000 ns | 319, 200 ns | 444, 333 ns | 240, 119 ns | startup |
| Tail settling after lowpower rises, falls | at most 1000 ns | 95, 126 ns | 96, 114 ns | 92, 131 ns | mode_change |
| Replica load drop error | at most 2% | 0.36, 0.42% | 0.55, 0.27% | 0.39, 0.90% | bias_loop |
| OTA output device out of triode | at least 50 mV | 109, 361 mV | 55, 281 mV | 149, 133 mV | bias_headroom |
| Threshold error before mismatch | at most 0.25 LSB | 0.053, 0.109 | 0.035, 0.100 | 0.068, 0.116 | frontend_dc |
| Static threshold INL, end-point line | at most 0.1 LSB | 0.035, 0.071 | 0.024, 0.066 | 0.045, 0.075 | frontend_dc |
| Threshold error rms at full rate, mean of 10 mismatch samples | at most 2.0 mV | 1.57 mV | | | model |
| Smallest frontend gain at a threshold | at least 3.5 | 4.15, 4.68 | 4.47, 5.01 | 3.89, 4.41 | frontend_dc |
| Frontend bandwidth, worst output (open) | at least 350, 90 MHz | 247, 74.7 MHz | 217, 67.0 MHz | 283, 86.2 MHz | frontend_ac |
| Delay step between direct and interpolated outputs (open) | at most 20 ps | 36.3 ps | 42.5 ps | 31.6 ps | frontend_ac |
| Dynamic threshold error rms (open) | at most 0.15 LSB | 0.594, 0.434 | 0.705, 0.515 | 0.461, 0.347 | frontend_tran |
| Dynamic threshold error, worst (open) | at most 0.35 LSB | 1.04, 0.757 | 1.29, 0.910 | 0.785, 0.585 | frontend_tran |
| Comparator decision, 1 mV input | at most 0.6 ns | 0.34 ns | 0.51 ns | 0.29 ns | comparator |
| Comparator offset sigma, mean of 10 mismatch samples | at most 4.5 mV | 4.14 mV | | | model |
| Input-referred noise, estimate from .noise (stretch) | at most 2500 uV | 243, 218 uV | | | noise |
| Encoder testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | encoder_bench (RTL in Icarus) |
| Encoder setup and hold slack, ss_100C_1v60 and ff_n40C_1v95, 5% derate | at least 0 ns | 0.565, 0.214 ns | | | encoder_flow (routed) |
| Encoder routing and antenna violations | 0 | 0 | | | encoder_flow (routed) |

With 10 mismatch samples the worst threshold error of ladder and frontend is 0.193 LSB and the worst threshold INL 0.232 LSB, comparators not included (stretch rows, read from the model testbench's block runs). The model and the transistors agree within 0.04 dB on the 64-conversion sine at typical, with both records sampled at the same instant and with the same ideal SNDR (30.38 dB). The SNDR rows hold with margin on the extracted frontend, but the frontend's own bandwidth, delay-match and dynamic-error rows do not. The wiring of the drawn interpolation network adds about as much capacitance as its devices, so the extracted array reaches about 60% of the schematic's bandwidth (368 to 490 MHz on the schematic). Within the power and gain rows the full-rate bandwidth is out of reach with this wiring (about 315 MHz at slow_cold by estimate), while the low-power bandwidth and the delay step still have an untried path (design notes, section on the frontend bandwidth). The dynamic threshold error, as defined, also counts the frontend's gain droop at the input frequency, which costs a sine almost nothing. With a least-squares common gain taken out it is 0.107 to 0.217 LSB rms on the extracted frontend. The design notes give every attempt and its figures.

## Using it

You need the SKY130 PDK under `$PDK_ROOT`, xschem, ngspice, Yosys, Magic, Netgen, KLayout, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with NumPy and pytest (and Matplotlib for the datasheet's plots), and the project's sign-off command `signoff`, which the project uses to judge every figure and does not build. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

```
make sim     # build, then the sine testbench at typical (SNDR, SFDR, power)
make test    # build, the unit tests, then signoff run on the frontend, the comparator bank and the converter, side by side
```

`make` builds the leaf netlists from the xschem schematics in `xschem/`, maps `rtl/encoder.sv` to kit cells and a SPICE subcircuit, and draws the frontend layout. The levels above the leaf cells are hand-written SPICE in `spice/`. Each schematic gives the reason for a size beside its device. The bias_loop and startup testbenches share the ladder and comparator loads in `benches/frontend_harness.spice`.

`make encoder-flow` places and routes the encoder with the stock OpenROAD flow for sky130_fd_sc_hd (settings in `flow/encoder/`) and prints its worst setup and hold slack at ss_100C_1v60 and ff_n40C_1v95 with a 5% derate, and its routing and antenna violations. It is the run of the `encoder_flow` testbench, with its work in `build/flow/encoder`. Set `NUM_CORES` to choose how many cores it uses (2 if unset).

These targets run outside CI and record their results in `doc/`:

```
make crossings       # each block's shortest testbench at the crossings of the supply, temperature and process ranges
make mismatch-sine   # the whole-converter sine at typical on two fixed-seed mismatch samples
make layout-picture  # the datasheet's layout picture of the frontend and the comparator bank (doc/layout.png)
make datasheet       # the datasheet's results table and plots, from the sign-off run in build/signoff (SIGNOFF_RUN=...)
make model-sweep     # the model's SNDR against input frequency at typical
```

## Frontend layout

![Frontend layout](doc/frontend_layout.png)

`make layout` draws the frontend with Magic from `layout/frontend.tcl`, using the kit's device generators, and writes `build/layout/frontend.gds`. The picture above was rendered from it before the comparator bank was drawn, and `make layout-picture` now renders the frontend with the bank above it into `doc/layout.png`, which the datasheet shows. Twenty preamplifier slices abut at a pitch of 22.2 um, with the replica, the bias OTA and the compensation capacitor at the right-hand end. Each slice holds its tails and its two input pairs as ABBA rows between dummies, the load and interpolation switches in one n-well row, and the load, link and tap resistors as interleaved res_high_po columns. The sizes are a table at the top of the script, so they follow the leaf schematics by hand.

| Pins | Edge and layer | Position from the cell's lower-left corner |
|---|---|---|
| outp1 to outp31, outn1 to outn31 | top, metal3 | outp(k) at 11.1 k + 47.625 um, outn(k) 1.85 um to its right |
| r0 to r38 (even) | bottom, metal3 | two per slice, 1 um in from each slice edge (the level above joins the two pieces of each tap) |
| r19 | bottom, metal3 | 449.15 um |
| bias_out, bias_in | top, metal3 | 479.0 um and 484.35 um |
| vinp, vinn, lowpower | left, metal2 | 22.6, 36.1 and 46.1 um up |
| vss, avdd | left, metal3 | straps 0.65 and 1.65 um in |

`signoff run signoff/frontend.toml` checks the drawn cell on its own with DRC in both decks, LVS against `spice/frontend.spice`, and the bandwidth of the extracted array in `benches/frontend_alone_ac.sp`, with the references held by the testbench's own sources. The planted layout fault (`tests/faults/frontend_quad_source_open.patch`, a source strip left unconnected in every input quad) must fail its LVS. In the CI run of the results above the cell is 62,767 um2 with 4.08 pF of extracted wiring capacitance, DRC is clean, LVS matches and the fault is caught. The extracted bandwidth is 221 to 287 MHz over the corners, against 350 MHz, so that row is open (see the design notes).

## Testbench cost

Each whole-converter testbench runs as one ngspice transient on one thread, from its operating point, with the KLU solver. The simulated conversions include 4 skipped at the start and the 3 of the pipeline latency. The seconds with the schematic bank are the run times of the CI run above (eight runs side by side on eight cores), with the frontend extracted and the comparator bank simulated from its schematic with estimated wire loads. The seconds with the extracted bank are single `signoff sim BENCH --corner typical` runs of `signoff/teaflash.toml` (and of `signoff/comparator_bank.toml` for bank_words), three side by side on a machine shared with other runs, with the frontend and the comparator bank both extracted. The CI run that follows the bank's redraw will replace both columns.

| Testbench | Record | Conversions simulated | Seconds, schematic bank (typical, slow_cold, fast_hot) | Seconds a conversion, schematic bank | Seconds at typical, extracted bank | Seconds a conversion, extracted bank |
|---|---|---|---|---|---|---|
| sine, 200 MS/s | 64 conversions, 31 cycles | 71 | 428, 496, 413 | 5.8 to 7.0 | 611 | 8.6 |
| sine, 50 MS/s low power | 64 conversions, 31 cycles | 71 | 489 (typical only) | 6.9 | 696 | 9.8 |
| ramp | 70 conversions, 2.1 a code | 77 | 415, 457, 434 | 5.4 to 5.9 | 625 | 8.1 |
| midramp | 32 conversions over 1 LSB | 39 | 201, 215, 213 | 5.2 to 5.5 | 301 | 7.7 |
| midscale, each duty cycle | 12 conversions, half an LSB either side of threshold 16 | 19 | 99 to 115 | 5.2 to 6.1 | 147 and 153 | 7.7 and 8.1 |
| bubble (comparators, correction, encoder), each duty cycle | 37 judged words | 42 | 83 to 111 | 2.0 to 2.6 | not run | |
| frontend_tran (ladder, frontend, comparators), full rate and low power | DC sweep, then 35 conversions, 17 cycles | 38 | 275 and 355, 317 and 351, 258 and 304 | 6.8 to 9.3 with the sweep | not run | |
| model (block runs, then Icarus) | 4096-point sine and a ramp of 9216 conversions | | 105, 109, 101, and 105 to 149 for each of 10 samples at typical | | 244 (236 and 243 at slow_cold and fast_hot), nominal only | |
| agreement (block runs, the sine deck, Icarus) | 64 conversions, 31 cycles | 71 | 524 (typical only) | | 848, of which 603 CPU-s in the sine deck | 8.5 for the sine deck |
| bank_words (`signoff/comparator_bank.toml`) | 40 judged words | 42 | | | 198 with KLU, 583 before | 4.7 with KLU |

With the extracted bank each model run spends about 15 CPU-s on the ramped DC transfer, 87 on the AC runs, 81 on the comparator search and 36 in Icarus (27 for the sine, 9 for the ramp) at typical. The extracted bank adds 40 to 50% to each whole-converter run at typical (611 against 428 s for the sine), and the agreement testbench, at 848 s, comes close to the 15 CPU-minutes allowed for one run.

In the CI run above, the runs of `signoff/teaflash.toml` added up to about 185 CPU-minutes, 177 in the rows and the rest in the planted faults. Of these the sine, ramp and midramp took 63, frontend_tran 31, the model 26, bubble 14, midscale 11, agreement 9, frontend_dc 8 and frontend_ac 6. The runs of `signoff/frontend.toml` took about 2 CPU-minutes, and the whole run took 1764 s (29 minutes) on eight cores. With the comparator bank's own configuration added, and the bank still simulated from its schematic in the converter, CI took about 250 CPU-minutes and 2991 s, the time being long because that configuration ran first and alone. `make test` now runs the three configurations side by side (the frontend and the bank on one core each, the converter on every core), and `.ci/run` prints its wall time and the CPU-minutes of its child processes at its end, also when it fails. On a machine of two cores the work must stay within CI's limit of 120 minutes, which needs CI within about 200 CPU-minutes. The transient step is a fiftieth of the clock period, because ngspice also uses it as the largest time step. The design notes give the solver settings that were tried.

## Documents

The design review and its fixes are in `doc/design_review.rst`, and the failures met while the converter was built, with every recorded attempt, are in `doc/design_notes.rst`. The runs at the corner crossings are in `doc/crossings.rst`, and the whole-converter sine on mismatch samples in `doc/mismatch.rst`. The real-number model, the block runs that set its parameters and its two testbenches (`model` and `agreement`) are in `doc/model.rst`. The datasheet, written as a user guide with every row, its margin and its run, is `doc/datasheet.rst`.
