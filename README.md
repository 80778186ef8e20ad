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

The code of the sample taken at rising edge n of clk is valid from shortly after edge n + 2 until edge n + 3. After a change of `lowpower`, or at power-up, the bias loop needs its start-up time (row `bias_startup`) before codes are valid.

## Results

Every figure below comes from the `signoff run` that `make test` made when `.ci/run` was run on a clean clone of this design (its table is `build/signoff/teaflash/spec/table.md`), on the schematic netlists: transistors with estimated wire loads, no extracted layout. Corners are typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.7 V, -40 C, high resistance and capacitance) and fast_hot (ff, 1.9 V, 85 C, low resistance and capacitance). An empty cell is a corner that the row does not ask for. The rows of the real-number model and the encoder flow are not built yet and are listed in `signoff/pending`.

| Row | Limit | typical | slow_cold | fast_hot | Testbench |
|---|---|---|---|---|---|
| SNDR at 200 MS/s, 96.9 MHz input at -0.5 dBFS | at least 27 dB | 27.8 dB | 27.2 dB | 28.1 dB | sine |
| SNDR at 50 MS/s, low-power mode, 24.2 MHz input | at least 28 dB | 31.5 dB | | | sine |
| Power at 200 MS/s, ladder and encoder included | at most 15 mW | 10.8 mW | | | sine |
| Power at 50 MS/s, low-power mode | at most 4 mW | 3.04 mW | | | sine |
| Codes never produced within 1 LSB of the ideal code, full-scale ramp | 0 | 0 | 0 | 0 | ramp |
| Code error, 1 LSB ramp across threshold 16 | at most 1 LSB | 0 | 0 | 0 | midramp |
| Ladder span at the pins, 10 Ohm sources | 472.6 to 477.4 mV | 473.1 mV | 473.3 mV | 472.9 mV | sine |
| Miscorrected words, a single bubble at every position | 0 | 0 of 37 | 0 of 37 | 0 of 37 | bubble |
| Bias loop phase margin, full rate and low power | at least 60 degrees | 85.4, 72.0 | 84.7, 68.8 | 86.0, 74.6 | bias_loop |
| Bias start-up to 1%, full rate and low power | at most 1000 ns | 286, 186 ns | 403, 312 ns | 211, 109 ns | startup |
| Threshold error before mismatch, worst mode | at most 0.25 LSB | 0.11 LSB | 0.10 LSB | 0.11 LSB | frontend_dc |
| Frontend bandwidth, full rate | at least 350 MHz | 455 MHz | 404 MHz | 519 MHz | frontend_ac |
| Frontend bandwidth, low power | at least 90 MHz | 151 MHz | 133 MHz | 178 MHz | frontend_ac |
| Comparator decision, 1 mV input | at most 0.6 ns | 0.33 ns | 0.52 ns | 0.27 ns | comparator |
| Encoder testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | encoder_bench (RTL in Icarus) |

The SNDR at 200 MS/s has little margin at slow_cold (0.24 dB). The errors of that record lie on the steep parts of the sine, so the loss is dynamic rather than in the static thresholds (frontend_dc). Its cause is not isolated yet.

## Using it

You need the SKY130 PDK under `$PDK_ROOT`, xschem, ngspice, Yosys, Magic, Netgen, KLayout, Icarus Verilog, Python 3 with NumPy and pytest, and the project's sign-off command `signoff`, which the project uses to judge every figure and does not build. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

```
make sim     # build, then the sine testbench at typical (SNDR, SFDR, power)
make test    # build, the unit tests, then signoff run on signoff/frontend.toml and signoff/teaflash.toml
```

`make` builds the leaf netlists from the xschem schematics in `xschem/`, maps `rtl/encoder.sv` to kit cells and a SPICE subcircuit, and draws the frontend layout. The levels above the leaf cells are hand-written SPICE in `spice/`. `make generate` rewrites the schematics and the generated testbenches from the scripts that drew them, and a unit test holds the committed files to those scripts.

Three targets run outside CI and record their results in `doc/`:

```
make crossings       # each block's shortest testbench at the crossings of the supply, temperature and process ranges
make mismatch-sine   # the whole-converter sine at typical on two fixed-seed mismatch samples
make layout-picture  # the frontend layout picture of this page
```

## Frontend layout

![Frontend layout](doc/frontend_layout.png)

`make layout` draws the frontend with Magic from `layout/frontend.tcl`, using the kit's device generators, and writes `build/layout/frontend.gds`. `make layout-picture` renders the picture above from it. Twenty preamplifier slices abut at a pitch of 22.2 um, with the replica, the bias OTA and the compensation capacitor at the right-hand end. Each slice holds its tails and its two input pairs as ABBA rows between dummies, the load and interpolation switches in one n-well row, and the load, link and tap resistors as interleaved res_high_po columns. The sizes are a table at the top of the script, so they follow the leaf schematics by hand.

| Pins | Edge and layer | Position from the cell's lower-left corner |
|---|---|---|
| outp1 to outp31, outn1 to outn31 | top, metal3 | outp(k) at 11.1 k + 47.625 um, outn(k) 1.85 um to its right |
| r0 to r38 (even) | bottom, metal3 | two per slice, 1 um in from each slice edge (the level above joins the two pieces of each tap) |
| r19 | bottom, metal3 | 449.15 um |
| bias_out, bias_in | top, metal3 | 479.0 um and 484.35 um |
| vinp, vinn, lowpower | left, metal2 | 22.6, 36.1 and 46.1 um up |
| vss, avdd | left, metal3 | straps 0.65 and 1.65 um in |

`signoff run signoff/frontend.toml` checks the drawn cell on its own with DRC in both decks, LVS against `spice/frontend.spice`, and the bandwidth of the extracted array in `benches/frontend_alone_ac.sp`, with the references held by the testbench's own sources. That run gives a cell of 527.5 um x 130.6 um (68,902 um2) with 4.15 pF of extracted wiring capacitance, clean DRC and a matching LVS. The extracted bandwidth is 210 MHz at typical, 184 MHz at slow_cold and 241 MHz at fast_hot, against 350 MHz required and 364 MHz on the schematic at typical. The loss is wiring on the interpolation network (see the design notes), so that row is open.

## Testbench cost

Each whole-converter testbench runs as one ngspice transient on one thread, from its operating point. The record lengths were chosen from the seconds a conversion below, which are the run times of the CI run above (eight runs side by side on eight cores). The simulated conversions include 4 skipped at the start and the 3 of the pipeline latency.

| Testbench | Record | Conversions simulated | Seconds (typical, slow_cold, fast_hot) | Seconds a conversion |
|---|---|---|---|---|
| sine, 200 MS/s | 64 conversions, 31 cycles | 71 | 660, 660, 680 | 9.3 to 9.6 |
| sine, 50 MS/s low power | 64 conversions, 31 cycles | 71 | 761 (typical only) | 10.7 |
| ramp | 70 conversions, 2.1 a code | 77 | 611, 561, 578 | 7.3 to 7.9 |
| midramp | 64 conversions over 1 LSB | 71 | 560, 511, 577 | 7.2 to 8.1 |
| bubble (comparators, correction, encoder) | 37 judged words | 42 | 197, 192, 185 | 4.4 to 4.7 |

The longest run (the low-power sine) took 12.7 minutes of wall time on one thread with no other load on its core, within the 15 CPU-minutes allowed for one run, and the whole CI run took 1328 s (22 minutes) on eight cores, of which `signoff run` spent 1140 s in the rows and 182 s in the planted faults. The transient step is a fiftieth of the clock period, because ngspice also uses it as the largest time step.

## Documents

The design review and its fixes are in `doc/design_review.rst`, and the failures met while the converter was built, with every recorded attempt, are in `doc/design_notes.rst`. The runs at the corner crossings are in `doc/crossings.rst`, and the whole-converter sine on mismatch samples in `doc/mismatch.rst`.
