Sine on mismatch samples
========================

CI judges the whole converter without device mismatch, because one sine record at 200 MS/s took 660 s in the CI run of the README's testbench cost table, and a set of samples would not fit in CI's time. Mismatch reaches CI through the block runs instead (``comparator_offset_sigma``, and the threshold rows of the ladder and frontend). The whole-converter sine is run on two fixed-seed mismatch samples outside CI, so that you can see what mismatch costs in SNDR.

Running it
----------

.. code-block:: sh

   make mismatch-sine

The target builds the netlists and runs the sine testbench (``benches/sine.sp``) at typical through ``crossings/teaflash_mismatch.toml``, with ``--samples 2``, the fewest that ``signoff sim`` accepts. That configuration now simulates the frontend and the comparator bank extracted from their layouts. It held every block as its schematic when the figures below were recorded. That configuration holds one stretch row on ``sine.sndr_db`` with samples, because signoff draws mismatch only for a row that asks for samples. The samples are seeds 1 and 2 of signoff's fixed seeds, so every run of the target draws the same devices. The two runs took 15.5 minutes one after the other, and their folder is ``build/mismatch_sine``.

Result
------

Both runs are on the schematic netlists, with the comparator of 8/0.5 um input devices and the frontend with a MIM capacitor at every ladder tap. The nominal figures come from ``signoff sim signoff/teaflash.toml sine --corner typical --schematic --at lowpower=0 --at fclk_mhz=200`` on the same netlists. The ideal SNDR is that of the same sampled input through an ideal quantizer, which the sine post prints.

.. list-table::
   :header-rows: 1

   * - Run
     - SNDR
     - SFDR
     - Ideal SNDR
     - Power
   * - nominal, no mismatch
     - 32.18 dB
     - 37.31 dB
     - 30.47 dB
     - 13.21 mW
   * - mismatch sample 1 (seed 1)
     - 31.85 dB
     - 39.17 dB
     - 30.47 dB
     - 13.24 mW
   * - mismatch sample 2 (seed 2)
     - 32.00 dB
     - 38.61 dB
     - 30.47 dB
     - 13.30 mW

Mismatch costs these two samples 0.33 and 0.18 dB of SNDR at 200 MS/s, within the 0.5 dB share of mismatch in the SNDR budget. Every record lies above the ideal quantizer's SNDR of the same 64 samples, which on a record this short depends on where the samples fall. Two samples show the size of the cost, not its spread.
