# teaflash

teaflash is a 5-bit, 200 MS/s flash ADC for the baseband receiver of a SKY130 radio. It converts a 0.8 Vpp differential input centred on a 1.1 V common mode, and a static pin (`lowpower`) selects a 50 MS/s mode that scales the frontend bias currents by a quarter. It runs from 1.7 to 1.9 V over -40 to 85 C. The clock and the two ladder ends come from outside.

A res_high_po ladder sets the references of twenty resistive-load preamplifiers with nfet_01v8_lvt input pairs, whose tails come from a replica bias loop around a five-transistor OTA. A switched 2x resistive interpolation network with two dummy preamplifiers at each end gives 31 differential outputs to StrongARM comparators with latches. Each thermometer position then drives a clocked 3-input AND cell, t(k-1)·t(k)·not t(k+1), at transistor level. This cell removes single bubbles and resynchronizes the one-hot word, in place of separate gates and flip-flops. A synthesised encoder (sky130_fd_sc_hd) turns the one-hot word into Gray code, registers it, and registers the binary code one cycle later.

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
| clk | input | sample clock, 200 MHz (50 MHz in low-power mode), 45 to 55% high time |
| lowpower | input | static, high selects the 50 MS/s mode |
| rst_n | input | asynchronous encoder reset, active low |
| code[4:0] | output | binary code, two cycles after the sampling edge |
| avdd | supply | 1.7 to 1.9 V, ladder side (frontend) |
| dvdd | supply | 1.7 to 1.9 V, comparators, correction cells, clock driver, encoder |
| vss | ground | common ground |

The code of the sample taken at rising edge n of clk is valid from shortly after edge n + 2 until edge n + 3. After a change of `lowpower`, or at power-up, the bias loop needs its start-up time (row `bias_startup`) before codes are valid.

## Results

Every figure below comes from `signoff sim` runs of the schematic netlists (transistors, with estimated wire loads, no extracted layout) with the testbenches named in the table. Corners are typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.7 V, -40 C, high resistance and capacitance) and fast_hot (ff, 1.9 V, 85 C, low resistance and capacitance). Rows not yet measured are listed in `signoff/pending`.

| Row | Limit | typical | slow_cold | fast_hot | Testbench |
|---|---|---|---|---|---|
| SNDR at 200 MS/s, 96.9 MHz input | at least 27 dB | 27.8 dB | 27.2 dB | 28.1 dB | sine |
| SNDR at 50 MS/s, low-power mode, 24.2 MHz input | at least 28 dB | 31.5 dB | | | sine |
| Power at 200 MS/s | at most 15 mW | 10.8 mW | | | sine |
| Power at 50 MS/s, low-power mode | at most 4 mW | 3.04 mW | | | sine |
| Missing codes, full-scale ramp | 0 | 0 | 0 | 0 | ramp |
| Code error, 1 LSB ramp across threshold 16 | at most 1 LSB | 0 | 0 | 0 | midramp |
| Ladder span at the pins | 472.6 to 477.4 mV | 473.1 mV | 473.3 mV | 472.9 mV | sine |
| Words miscorrected, single bubbles at every position | 0 | 0 of 37 | 0 of 37 | 0 of 37 | bubble |
| Encoder testbench failures and unknown outputs | 0 | 0 and 0 | | | encoder_bench (RTL, Icarus) |

## Using it

You need the SKY130 PDK under `$PDK_ROOT`, xschem, ngspice, Yosys, Python 3 with NumPy and pytest, and the project's sign-off command `signoff`, which the project uses to judge every figure and does not build. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

```
make sim     # build, then the sine testbench at typical (SNDR, SFDR, power)
make test    # build, the unit tests, then signoff run on signoff/teaflash.toml
```

`make` builds the leaf netlists from the xschem schematics in `xschem/`, and maps `rtl/encoder.sv` to kit cells and a SPICE subcircuit. The levels above the leaf cells are hand-written SPICE in `spice/`. `make generate` rewrites the schematics and the generated testbenches from the scripts that drew them, and a unit test holds the committed files to those scripts.

## Testbench cost

RUNTIME_TABLE

## Documents

The design review and its fixes are in `doc/design_review.rst`, and the failures met while the converter was built are in `doc/design_notes.rst`.
