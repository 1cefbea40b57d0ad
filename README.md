# Ingavar

Ingavar is a receive-path RF programmable gain amplifier IP for the sub-GHz radio of a wireless
microcontroller, built on SKY130 1.8 V devices. At 433.92 MHz it takes a single-ended input from a
50 ohm source and drives the mixer differentially, with 15 dB or more of voltage gain at code 0 and
2 dB less at each code up to 12. Its linearity comes from a Differential Multiple Gated Transistor
(DMGTR) stage, in which an auxiliary pair biased near threshold cancels the third-order
transconductance of the main pair. A production tester can step every code in a test mode and read
a detector voltage.

Every block is built as transistors and holds its rows at the three locked corners and the four
crossings between them, except those listed in `signoff/pending`. Every bench feeds the IP through
its package (bond wires, pads and the regulator's output resistance), and the IP carries its own
decoupling between vdd and vss. The DMGTR core is drawn in Magic and every chain bench simulates it
extracted, capacitance only, so no row yet sees the core's wiring resistance. The other blocks are
still schematics.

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

## Package and supply

Every bench drives the IP through the package that `benches/package.spice` describes, between the
board's sources and the die's rails vdd and vss.

| Pin | Network |
|---|---|
| rf_in | 50 ohm source, 100 pF coupling on the board, 1 nH bond wire, 0.3 pF pad |
| vdd | ideal source at the corner's supply, 0.5 ohm of regulator output resistance, 1 nH bond wire, 0.3 pF pad |
| vss | 0.5 nH of down-bonds to board ground |
| digital pins, det, done | 100 ohm drivers with 200 ps edges where driven, 0.3 pF pad |
| out_p, out_n | 1 pF each to vss (the mixer, on the die) |

`ingavar_decoupling` puts 736 pF between vdd and vss at tt, MIM plates over NMOS gate capacitance,
whose gates reach vdd through 0.81 ohm of res_high_po to damp the bond wires' resonance. The
datasheet gives the supply impedance that the part needs.

## Results

The figures below come from the run of `.ci/run` on a clean clone of commit 53ee4bb, started on
23 December 2026, which exited 0. `signoff/ingavar.toml` ends SIGNOFF PASS with all 28 rows and
both planted faults caught, `signoff/ingavar_dmgtr.toml` ends SIGNOFF PASS, and
`signoff/ingavar_crossings.toml` ends SIGNOFF OPEN with its IIP3 and NF rows on the pending list.
The later commits change only documents. The DMGTR core is simulated from the project's extraction
of its layout, capacitance only, and every other block from its schematic. The corners are tt (1.8 V,
27 C), ss_cold (ss, 1.7 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.9 V, 85 C,
resistors and capacitors low). The crossings are ss_hot_lowv (ss, 1.7 V, 85 C, passives low),
ff_cold_highv (ff, 1.9 V, -40 C, passives high), ff_hot_lowv (ff, 1.7 V, 85 C, passives high) and
tt_cold_lowv (tt, 1.7 V, -40 C). Mismatch rows draw fixed-seed samples at tt. The gain rows give
the worst over trim codes 1 to 7, and the IIP3 and noise rows use the code that the trim search
chose at 1.8 V and 27 C on the corner's devices. The datasheet, `doc/datasheet.md`, gives each row's
worst figure with its source.

| Row | Limit | tt | ss_cold | ff_hot | Mismatch, worst | ss_hot_lowv | ff_cold_highv | ff_hot_lowv | tt_cold_lowv | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| maximum voltage gain, code 0, 433.92 MHz (dB) | at least 15 | 17.63 | 16.84 | 17.07 | 16.4 of 20 | 16.6 | 19.82 | 16.26 | 17.37 | met |
| smallest adjacent gain step, codes 0 to 12 (dB) | at least 1.5 | 1.847 | 1.767 | 1.888 | 1.82 of 20 | 1.789 | 1.893 | 1.774 | 1.842 | met |
| largest adjacent gain step, codes 0 to 12 (dB) | at most 2.5 | 2.006 | 2.004 | 2.004 | 2.023 of 20 | 1.997 | 2.019 | 2.013 | 2.001 | met |
| codes 13 to 15 against code 12, largest difference (dB) | at most 0.05 | 0 | 0 | 0 |  |  |  |  |  | met |
| IIP3 at code 0, auxiliary pair on, referred to 50 ohm (dBm) | at least -12 | 0.3419 | -3.287 | -2.201 | -3.572 of 5 | 0.4006 | -12.16 | -7.799 | -4.509 | missed at ff_cold_highv |
| IIP3 with the auxiliary pair on, over its value with the pair off (dB) | at least 6 | 15.02 | 13.36 | 9.384 | 11.36 of 5 | 11.64 | 7.079 | 6.638 | 11.53 | met |
| DMGTR improvement, stretch goal (dB) | at least 12 | 15.02 |  |  |  |  |  |  |  | stretch, met |
| noise figure at code 0, 433.92 MHz, from .noise (dB) | at most 6 | 5.08 | 4.911 | 5.682 |  | 6.48 | 4.025 | 5.786 | 4.822 | missed at ss_hot_lowv |
| smallest detector difference between adjacent codes 0 to 6, -30 dBm tone (mV) | at least 1 | 5.458 | 4.651 | 4.402 | 4.576 of 5 |  |  |  |  | met |
| adjacent codes 0 to 12 whose detector reading does not fall | at most 0 | 0 | 0 | 0 |  |  |  |  |  | met |
| test-mode sequence faults: a missed or extra code step, done early, late or absent | at most 0 | 0 | 0 | 0 |  |  |  |  |  | met |
| whole circuit from power-up, transient gain at code 0 (dB) | at least 15 | 18.76 | 16.29 | 18.09 |  |  |  |  |  | met |
| whole circuit, every code and mode change, faults | at most 0 | 0 |  |  |  |  |  |  |  | met |
| bias start-up, enable or supply ramp to every bias current within 5 percent of final (us) | at most 5 | 0.9416 | 1.395 | 0.6471 |  |  |  |  |  | met |
| supply power, worse of normal and test mode (mW) | at most 18 | 17.76 |  |  |  |  |  |  |  | met |
| input return loss at 433.92 MHz, stretch goal (dB) | at most -10 | -11.7 |  |  |  |  |  |  |  | stretch, met |
| model against transistors, gain per code, largest error (dB) | at most 0.5 | 0.0087 | 0.013 | 0.0014 |  |  |  |  |  | met |
| sequencer self-checking bench, failures | at most 0 | 0 |  |  |  |  |  |  |  | met |
| outputs unknown after reset | at most 0 | 0 |  |  |  |  |  |  |  | met |
| routed logic, DRC and router violations | at most 0 | 0 |  |  |  |  |  |  |  | met |
| worst setup slack, slow and fast corners, 5 percent derate (ns) | at least 0 | 116.7 |  |  |  |  |  |  |  | met |
| worst hold slack, slow and fast corners, 5 percent derate (ns) | at least 0 | 0.2297 |  |  |  |  |  |  |  | met |
| DMGTR block alone, IIP3 with the auxiliary pair on over its value with the pair off (dB) | at least 6 | 15.23 |  |  |  |  |  |  |  | met |
| input stage drain loop, phase margin by Tian's probe with no DC loop broken (deg) | at least 45 | 69.49 | 54.74 | 99.45 |  | 51.79 | 99.69 | 94.76 | 67.7 | met |
| maximum voltage gain, code 0, 433.92 MHz, DMGTR core extracted (dB) | at least 15 | 17.63 | 16.84 | 17.07 |  |  |  |  |  | met |

The last row is the locked row of the drawn core, run by `signoff/ingavar_dmgtr.toml`, which
signs off (SIGNOFF PASS) with no error in Magic's rules or the kit's KLayout deck, an LVS match and
both its planted faults caught. The core measures 1.0766e5 um2. `make extracted_iip3` on commit 4a10ef4,
whose circuit is that of the run above, gives an IIP3 of -3.10 dBm and a DMGTR improvement of 13.54 dB at ss_cold with trim code 7 (`doc/extracted_iip3.txt`).

The model row compares the Verilog-A model, with every parameter measured from block benches at
the corner, against the chain on the gain of codes 0 to 12 at trim code 7. Its planted fault wires
the ladder lines into the DMGTR stage in reverse order in the chain, and gives a gain error of
12.9 dB at tt. The sequencer's planted fault, which stops it one code early, is caught by the
sequencer bench. `make dynamic_range` on commit c289ac3 (`doc/dynamic_range.txt`) gives the model's
dynamic range in a 200 kHz channel as 108.6 dB at code 0 and 95.3 dB at code 12 at tt, and 89.9 dB at
code 12 at ff_hot, the least.

The IIP3 at ff_cold_highv and the NF at ss_hot_lowv miss their limits and stand in
`signoff/pending` with three recorded designs each in `doc/design_notes.rst`. The trim search chose code 7 at every corner, sample and crossing but
ss_hot_lowv, where it chose code 1, so the trim range does not yet centre the chain's optimum. The
project's own margins (IIP3 of -9 dBm, 10 dB of improvement, NF of 5.5 dB at 85 C, 17 dB of gain,
2 dB of gain spread) are missed where `signoff/pending` says. Each block's shortest bench at the
four crossings is in `doc/crossings.txt` (commit 7b104ab, the circuit above without the input
stage's off switch on its CS gate), and the block benches at tt are in
`doc/block_benches_tt.txt` (commit 4a10ef4). The design review
table is `doc/design_review.rst`, and the failures met on the way are in `doc/design_notes.rst`.

## DMGTR core layout

![DMGTR core](doc/ingavar_dmgtr_layout.png)

`layout/ingavar_dmgtr.tcl` draws the DMGTR stage in Magic from the kit's device generators, with the
schematic's device names as its size variables. The main pair sits in two rows of ABBA over BAAB with
dummies at both ends, the tail in two halves above and below it, the auxiliary pair and its cascodes
interdigitated with dummies, and the loads and ladder halves in one row of 5.73 um res_high_po
strips with dummy strips at both ends, above the twelve switches in their n-well ring. It has no
error in Magic's full rules or in the kit's KLayout deck, and it matches the schematic in LVS. The
extracted mid nodes carry 1.62 pF each (dmgtr_mid_cap at tt on commit 4a10ef4) against the 1 pF of the plan's gain budget, because the off
switches couple the two ladder halves, and this stands in `signoff/pending`.

The chain benches simulate the project's own extraction of the core, capacitance only, from
`layout/extract.tcl`. `layout/merge_fingers.py` then merges the fingers of each transistor into one
device with m, which is exact with no wiring resistance and makes a two-tone run about five times
shorter. signoff takes it through its `extracted` key in place of its own extraction.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine, and ngspice, xschem,
OpenVAF, Yosys, Icarus Verilog, OpenROAD with the OpenROAD flow scripts, Magic, Netgen and KLayout. Only a run whose last line reads SIGNOFF PASS is signed off. A last line of
SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which lists each missed row
with its figure and each part of the specification that is not built yet.

## Use

Two commands do all the set-up on a fresh machine and run the work:

| Command | Does |
|---|---|
| `make tt` | installs the Python packages, builds the netlists, the logic and the DMGTR layout, and runs the gain of every code and the whole circuit from power-up at the typical corner |
| `make test` | the same build, then the measurement tests under pytest and `signoff run` on every configuration in `signoff/`, then prints the analysis time of each bench and the pending list |

`make blocks` runs the block benches at the typical corner and writes `doc/block_benches_tt.txt`.
`make crossings` runs each block's shortest bench and the benches of the balance, headroom, even-order and trim targets once at every corner and crossing, side by side, and writes `doc/crossings.txt`.
`make layout` draws the DMGTR core in Magic into `build/layout/` and extracts it into `build/extract/`, `make picture` draws `doc/ingavar_dmgtr_layout.png` from it, and
`make extracted_iip3` runs the iip3 bench at ss_cold with the core extracted and writes `doc/extracted_iip3.txt`.
`make model` compiles the behavioural model into `build/model/ingavar.osdi`.
`make dynamic_range` runs the model bench at the three corners and then the model at every code, and writes `doc/dynamic_range.txt`.
`make plots` draws the datasheet's curves into `doc/` from the records there.
`.ci/run` installs the Debian packages it needs and calls `make test`, whose set-up installs the Python packages.

## Contents

| Path | Holds |
|---|---|
| `cells/` | the six leaf cells as xschem schematics: `ingavar_input`, `ingavar_dmgtr`, `ingavar_buffer`, `ingavar_bias`, `ingavar_detector`, `ingavar_decoupling` |
| `chain/ingavar.spice` | the chain above them, `.subckt ingavar` |
| `chain/logic_cosim.spice` | the logic co-simulated in Icarus, for transient benches |
| `logic/` | the gain decoder, test multiplexer and sequencer in SystemVerilog, the script that turns its synthesised netlist into kit cells, the reset test in `logic/reset/` and the OpenROAD flow script in `logic/flow/` |
| `model/ingavar.va` | the behavioural model of the analog chain in Verilog-A |
| `layout/` | the Magic Tcl script that draws the DMGTR core from the kit's device generators, its extraction and finger merge for the chain benches, and the script of its picture |
| `benches/` | the chain benches, plain ngspice decks, the board and the package they share (`board.spice`, `package.spice`), and `benches/blocks/` for the block benches |
| `python/ingavar/` | the measurements: IIP3, noise figure, gain steps, detector readings, settling time, dynamic range, the iip3 bench's trim search, the model bench and the sequencer bench |
| `tests/` | pytest tests of the measurements, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the configurations (corners, crossings and the drawn core), the bench list they share, the locked limits and the pending list |
| `doc/` | the datasheet, the design review table, the design notes, the block, crossing, extracted-core and dynamic range records, and the plots |
| `tools/` | the bench time report that CI prints, the script that prints the results tables from a sign-off run, and the script of the datasheet's plots |

## Logic in the benches

Benches that start from an operating point (gain, noise, s11, startup) simulate the logic as the kit's
standard cells, synthesised by Yosys from the same RTL, because d_cosim only updates its outputs on an
input event and can run once in an ngspice process. Benches that run from power-up (testmode,
function, function_long, power) and the iip3 bench co-simulate the RTL in Icarus through d_cosim. In
the iip3 bench a single strobe pulse at 10 ps, which the logic ignores in normal mode, makes it drive
its outputs. Both views drive the shunt switches through the kit's buf_2.

The logic has three benches of its own. `logic_bench` runs the RTL in Icarus through d_cosim around
the Verilog-A model, through the test sequence at the minimum entry times and then every gain code
in normal mode, and counts what breaks the tester's timing. `logic_reset` starts the RTL from
power-up with every input held at each level and counts outputs that are X or Z after reset.
`logic/flow/run.sh` runs the kit's OpenROAD flow on sky130hd to a routed block and prints its
violations and its worst setup and hold slack at the slow and fast corners with a 5 % derate.

## CI time

CI runs on 8 cores, one ngspice thread per run, with the three configurations side by side. The run
of commit 53ee4bb above took 3041 s in all. The spec checks took 2833 s (`signoff/ingavar.toml`),
948 s (`signoff/ingavar_crossings.toml`) and 267 s (`signoff/ingavar_dmgtr.toml`). The
planted faults of `signoff/ingavar.toml` took 184 s after its spec check, since the sequencer fault now
aims at the sequencer bench and no longer reruns testmode. ngspice's own count of analysis time,
summed over the runs of each bench, was as below. It counts elapsed time, so it grows when more runs
than cores share the machine, as they did here.

| Bench | Runs | Analysis time (min) |
|---|---|---|
| testmode | 8 | 129.7 |
| iip3, corners and samples | 50 ngspice runs for 8 cases | 81.2 |
| iip3, crossings | 28 ngspice runs for 4 cases | 59.7 |
| gain, corners and samples | 23 | 59.5 |
| gain, crossings and the drawn core's configuration | 7 | 18.4 |
| noise, corners and crossings | 52 ngspice runs for 7 cases | 60.1 |
| function | 3 | 13.6 |
| function_long | 1 | 11.5 |
| model | 6 of 36 ngspice runs that report a time | 3.0 |
| logic_bench | 1 | 0.9 |
| startup, power, s11, dmgtr_iip3 | 6 | 2.7 |
| total | | 440.3 |

The input_loop runs and 30 of the model bench's runs (its operating point, AC and noise decks)
print no analysis time and are not in the total. The model bench took about 3 minutes a corner
when run alone, the flow about 2 minutes and the reset test 1 s. The wall time is over the plan's
budget, which stands in `signoff/pending`. `.ci/run` prints each configuration's bench times and its
own wall time on every run.
