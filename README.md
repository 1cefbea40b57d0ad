# Ingavar

Ingavar is a receive-path RF programmable gain amplifier IP for the sub-GHz radio of a wireless
microcontroller, built on SKY130 1.8 V devices. At 433.92 MHz it takes a single-ended input from a
50 ohm source and drives the mixer differentially, with 15 dB or more of voltage gain at code 0 and
2 dB less at each code up to 12. Its linearity comes from a Differential Multiple Gated Transistor
(DMGTR) stage, in which an auxiliary pair biased near threshold cancels the third-order
transconductance of the main pair. A production tester can step every code in a test mode and read
a detector voltage.

Every block is built as transistors and holds its rows at the three locked corners and the four
crossings between them, except those listed in `signoff/pending`. The DMGTR core is drawn in Magic
and every chain bench simulates it extracted, capacitance only. The other blocks are still
schematics.

## Block diagram

```
             +-----------+  AC   +-------------------+      +--------+
 rf_in ----->| input     |==/ /==| DMGTR stage       |=====>| buffer |=====> out_p, out_n
 (50 ohm)    | CG + CS   |       | main pair, aux    |      | 2 x SF |   |    (1 pF each)
             +-----------+       | pair, shunt ladder|      +--------+   |
                  ^              +-------------------+          ^        v
                  |                 ^    ^         ^            |   +----------+
                  |            vaux |    | shunt_n | tail       |   | detector |----> det
             +----+-----------------+----+---------+------------+   +----------+
             | bias: beta multiplier, start-up, aux reference, replica, trim DAC |    ^ det_en
             +--------------------------------------------------------------------+   |
                        ^ trim[2:0], en                 +-----------------+
 gain[3:0], test, strobe, en -------------------------->| ingavar_ctrl    |----> done
                                                        +-----------------+
```

## Results

Every figure comes from the schematic (no block is drawn yet), in the run of `.ci/run` on a clean
clone of commit 97f4b7b, started on 23 December 2026. The commit after it changes only this file and
a printed heading in `tools/bench_times.py`. The corners are tt
(1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.9 V, 85 C,
resistors and capacitors low). Mismatch rows draw fixed-seed samples at tt.

| Row | Limit | tt | ss_cold | ff_hot | Mismatch, worst | Status |
|---|---|---|---|---|---|---|
| Gain at code 0 (dB) | at least 15 | 19.54 | 19.15 | 19.27 | 18.39 of 20 | met |
| Smallest step, codes 0 to 12 (dB) | at least 1.5 | 2.00 | 1.97 | 1.99 | 1.97 of 20 | met |
| Largest step, codes 0 to 12 (dB) | at most 2.5 | 2.00 | 2.00 | 2.00 | 2.04 of 20 | met |
| Codes 13 to 15 against code 12 (dB) | at most 0.05 | 0 | 0.00003 | 0 | | met |
| IIP3 at code 0 (dBm) | at least -12 | -8.97 | -11.86 | -6.92 | -9.62 of 5 | met |
| DMGTR improvement (dB) | at least 6 | 6.09 | 5.39 | 5.65 | 5.28 of 5 | missed, pending |
| DMGTR block alone, improvement (dB), the project's own row | at least 6 | 17.44 | | | | met (tt only) |
| Noise figure at code 0 (dB) | at most 6 | 5.50 | 4.89 | 6.21 | | missed at ff_hot, pending |
| Smallest detector step, codes 0 to 6 (mV) | at least 1 | 5.95 | 5.74 | 5.10 | 4.53 of 5 | met |
| Detector readings that do not fall | 0 | 0 | 0 | 0 | | met |
| Test-mode sequence faults | 0 | 0 | 0 | 0 | | met |
| Whole circuit from power-up, gain at code 0 (dB) | at least 15 | 19.53 | 19.16 | 19.28 | | met |
| Whole circuit over every code and mode, faults | 0 | 0 | | | | met (tt only) |
| Bias start-up (us) | at most 5 | 0.59 | 0.99 | 0.39 | | met |
| Supply power, worse mode (mW) | at most 18 | 15.61 | | | | met (tt only) |
| S11 at 433.92 MHz (dB), stretch | at most -10 | -15.11 | | | | met |
| DMGTR improvement (dB), stretch | at least 12 | 6.09 | | | | missed |

The trim search chose code 7, the top code, at every corner and sample, so the trim range does not yet
bracket the chain's optimum. The model, the logic's own bench, reset test and flow, and the DMGTR
layout are not built yet, and their rows stand in `signoff/pending` with the crossings that are not
run yet. The design review table is `doc/design_review.rst`, and the failures met on the way are in
`doc/design_notes.rst`.

## DMGTR core layout

![DMGTR core](doc/ingavar_dmgtr_layout.png)

`layout/ingavar_dmgtr.tcl` draws the DMGTR stage in Magic from the kit's device generators, with the
schematic's device names as its size variables. The main pair sits in two rows of ABBA over BAAB with
dummies at both ends, the tail in two halves above and below it, the auxiliary pair and its cascodes
interdigitated with dummies, and the loads and ladder halves in one row of 5.73 um res_high_po
strips with dummy strips at both ends, above the twelve switches in their n-well ring. It has no
error in Magic's full rules or in the kit's KLayout deck, and it matches the schematic in LVS. The
extracted mid nodes carry 1.60 pF each against the 1 pF of the plan's gain budget, because the off
switches couple the two ladder halves, and this stands in `signoff/pending`.

The chain benches simulate the project's own extraction of the core, capacitance only, from
`layout/extract.tcl`. `layout/merge_fingers.py` then merges the fingers of each transistor into one
device with m, which is exact with no wiring resistance and makes a two-tone run about five times
shorter. signoff takes it through its `extracted` key in place of its own extraction.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine, and ngspice, xschem,
Yosys, Icarus Verilog, Magic, Netgen and KLayout. Only a run whose last line reads SIGNOFF PASS is signed off. A last line of
SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which lists each missed row
with its figure and each part of the specification that is not built yet.

## Use

Two commands do all the set-up on a fresh machine and run the work:

| Command | Does |
|---|---|
| `make tt` | installs the Python packages, builds the netlists, the logic and the DMGTR layout, and runs the gain of every code and the whole circuit from power-up at the typical corner |
| `make test` | the same build, then the measurement tests under pytest and `signoff run` on every configuration in `signoff/`, then prints the analysis time of each bench and the pending list |

`make blocks` runs the block benches at the typical corner and writes `doc/block_benches_tt.txt`.
`make crossings` runs each block's shortest bench once at the four crossings and writes `doc/crossings.txt`.
`make layout` draws the DMGTR core in Magic into `build/layout/` and extracts it into `build/extract/`, `make picture` draws `doc/ingavar_dmgtr_layout.png` from it, and
`make extracted_iip3` runs the iip3 bench at ss_cold with the core extracted and writes `doc/extracted_iip3.txt`.
`.ci/run` installs the Debian packages it needs and calls `make test`, whose set-up installs the Python packages.

## Contents

| Path | Holds |
|---|---|
| `cells/` | the five leaf cells as xschem schematics: `ingavar_input`, `ingavar_dmgtr`, `ingavar_buffer`, `ingavar_bias`, `ingavar_detector` |
| `chain/ingavar.spice` | the chain above them, `.subckt ingavar` |
| `chain/logic_cosim.spice` | the logic co-simulated in Icarus, for transient benches |
| `logic/` | the gain decoder, test multiplexer and sequencer in SystemVerilog, and the script that turns its synthesised netlist into kit cells |
| `layout/` | the Magic Tcl script that draws the DMGTR core from the kit's device generators, its extraction and finger merge for the chain benches, and the script of its picture |
| `benches/` | the chain benches, plain ngspice decks, and `benches/blocks/` for the block benches |
| `python/ingavar/` | the measurements: IIP3, noise figure, gain steps, detector readings, settling time, and the iip3 bench's trim search |
| `tests/` | pytest tests of the measurements, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the configurations (corners, crossings and the drawn core), the bench list they share, the locked limits and the pending list |
| `doc/` | the design review table, the design notes, the block, crossing and extracted-core records, and the layout picture |
| `tools/` | the bench time report that CI prints, and the script that prints the results table below from a sign-off run |

## Logic in the benches

Benches that start from an operating point (gain, noise, s11, startup) simulate the logic as the kit's
standard cells, synthesised by Yosys from the same RTL, because d_cosim only updates its outputs on an
input event and can run once in an ngspice process. Benches that run from power-up (testmode,
function, function_long, power) and the iip3 bench co-simulate the RTL in Icarus through d_cosim. In
the iip3 bench a single strobe pulse at 10 ps, which the logic ignores in normal mode, makes it drive
its outputs. Both views drive the shunt switches through the kit's buf_2.

## CI time

CI runs on 8 cores, one ngspice thread per run. The same run took 1216 s in all. Its spec check took
864 s and the two planted faults 341 s. ngspice's own count of analysis time, summed over the runs of
each bench, was:

| Bench | Runs | Analysis time (min) |
|---|---|---|
| testmode | 8 | 43.8 |
| iip3 | 8, with 50 ngspice runs in all | 22.4 |
| function_long | 1 | 5.0 |
| function | 3 | 4.3 |
| startup | 3 | 1.0 |
| dmgtr_iip3, power, gain, noise, s11 | 29 | 0.4 |
| total | | 76.9 |

`.ci/run` prints this table and its own wall time on every run.
