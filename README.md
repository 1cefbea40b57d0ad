# Ingavar

Ingavar is a receive-path RF programmable gain amplifier IP for the sub-GHz radio of a wireless
microcontroller, built on SKY130 1.8 V devices. At 433.92 MHz it takes a single-ended input from a
50 ohm source and drives the mixer differentially, with 15 dB or more of voltage gain at code 0 and
2 dB less at each code up to 12. Its linearity comes from a Differential Multiple Gated Transistor
(DMGTR) stage, in which an auxiliary pair biased near threshold cancels the third-order
transconductance of the main pair. A production tester can step every code in a test mode and read
a detector voltage.

Every block is built as transistors and holds its rows at the three locked corners and the four
crossings between them, except those listed in `signoff/pending`. The 3-bit trim moves the auxiliary
pair's current and the DMGTR stage's tail together, along a line that follows the IIP3 optimum
across the process corners, and the trim code is chosen once for each part at 1.8 V and 27 C. Every bench feeds the IP through
its package (bond wires, pads and the regulator's output resistance), and the IP carries its own
decoupling between vdd and vss. The DMGTR core is drawn in Magic. Its own configuration signs it off
extracted with its wiring resistance, and every chain bench of the other configurations simulates it
extracted with capacitance only. The other blocks are still schematics.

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

The figures below come from the run of `.ci/run` on a clean clone of commit 74f6eb3, started on
25 December 2026, which exited 0 after 1982 s. `signoff/ingavar.toml` ends SIGNOFF PASS with all 30
rows and both planted faults caught, `signoff/ingavar_crossings.toml` ends SIGNOFF PASS with all 9
rows, and `signoff/ingavar_dmgtr.toml` ends SIGNOFF PASS with its 4 rows and both planted faults
caught. Every bench runs with the package and the decoupling cell. The chain benches simulate the
DMGTR core from the project's extraction of its layout, capacitance only, and every other block from
its schematic; the core's own configuration simulates signoff's extraction with wiring resistance. The corners are tt (1.8 V, 27 C),
ss_cold (ss, 1.7 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.9 V, 85 C, resistors and
capacitors low). The crossings are ss_hot_lowv (ss, 1.7 V, 85 C, passives low), ff_cold_highv (ff,
1.9 V, -40 C, passives high), ff_hot_lowv (ff, 1.7 V, 85 C, passives high), ff_hot_lowv_rclow (ff, 1.7 V, 85 C, passives low)
and tt_cold_lowv (tt, 1.7 V, -40 C). Mismatch rows draw fixed-seed samples at tt. The gain rows give the worst over trim
codes 1 to 7, and the IIP3 and noise rows use the code that the trim search held at 1.8 V and 27 C on
the corner's devices. The datasheet, `doc/datasheet.md`, gives each row's worst figure with its
source.

| Row | Limit | tt | ss_cold | ff_hot | Mismatch, worst | ss_hot_lowv | ff_cold_highv | ff_hot_lowv | ff_hot_lowv_rclow | tt_cold_lowv | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|
| maximum voltage gain, code 0, 433.92 MHz (dB) | at least 15 | 18.6 | 18.15 | 17.14 | 18.15 of 20 | 17.47 | 20.85 | 16.27 | 16.17 | 18.48 | met |
| smallest adjacent gain step, codes 0 to 12 (dB) | at least 1.5 | 1.995 | 1.926 | 1.994 | 1.962 of 20 | 1.846 | 2.002 | 1.993 | 1.932 | 1.96 | met |
| largest adjacent gain step, codes 0 to 12 (dB) | at most 2.5 | 2.063 | 2.026 | 2.097 | 2.101 of 20 | 2.004 | 2.177 | 2.087 | 2.032 | 2.032 | met |
| codes 13 to 15 against code 12, largest difference (dB) | at most 0.05 | 0 | 0 | 0 |  |  |  |  |  |  | met |
| IIP3 at code 0, auxiliary pair on, referred to 50 ohm (dBm) | at least -12 | -1.083 | -5.971 | -5.559 | -1.515 of 5 | -2.319 | -3.992 | -6.49 | -4.805 | -6.603 | met |
| IIP3 with the auxiliary pair on, over its value with the pair off (dB) | at least 6 | 14.61 | 11.29 | 7.422 | 14.34 of 5 | 10.52 | 15.7 | 8.902 | 7.585 | 10.18 | met |
| DMGTR improvement, stretch goal (dB) | at least 12 | 14.61 |  |  |  |  |  |  |  |  | stretch, met at code 6, which the search holds at tt on the extracted core and on its schematic |
| noise figure at code 0, 433.92 MHz, from .noise (dB) | at most 6 | 4.731 | 4.475 | 5.585 |  | 5.894 | 3.727 | 5.77 | 5.952 | 4.38 | met |
| smallest detector difference between adjacent codes 0 to 6, -30 dBm tone (mV) | at least 1 | 5.853 | 5.473 | 4.161 | 5.26 of 5 |  |  |  |  |  | met |
| adjacent codes 0 to 12 whose detector reading does not fall | at most 0 | 0 | 0 | 0 |  |  |  |  |  |  | met |
| test-mode sequence faults: a missed or extra code step, done early, late or absent | at most 0 | 0 | 0 | 0 |  |  |  |  |  |  | met |
| whole circuit from power-up, transient gain at code 0 (dB) | at least 15 | 19.55 | 16.96 | 18.3 |  |  |  |  |  |  | met |
| whole circuit, every code and mode change, faults | at most 0 | 0 |  |  |  |  |  |  |  |  | met |
| bias start-up, enable or supply ramp to every bias current within 5 percent of final (us) | at most 5 | 0.9478 | 1.447 | 0.6447 |  |  |  |  |  |  | met |
| supply power, worse of normal and test mode (mW) | at most 18 | 17.31 |  |  |  |  |  |  |  |  | met |
| input return loss at 433.92 MHz, stretch goal (dB) | at most -10 | -11.76 |  |  |  |  |  |  |  |  | stretch, met |
| model against transistors, gain per code, largest error (dB) | at most 0.5 | 0.0038 | 0.0079 | 0.0209 |  |  |  |  |  |  | met |
| sequencer self-checking bench, failures | at most 0 | 0 |  |  |  |  |  |  |  |  | met |
| outputs unknown after reset | at most 0 | 0 |  |  |  |  |  |  |  |  | met |
| routed logic, DRC and router violations | at most 0 | 0 |  |  |  |  |  |  |  |  | met |
| worst setup slack, slow and fast corners, 5 percent derate (ns) | at least 0 | 116.7 |  |  |  |  |  |  |  |  | met |
| worst hold slack, slow and fast corners, 5 percent derate (ns) | at least 0 | 0.2297 |  |  |  |  |  |  |  |  | met |
| DMGTR block alone, IIP3 with the auxiliary pair on over its value with the pair off (dB) | at least 6 | 12.02 |  |  |  |  |  |  |  |  | met |
| input stage drain loop, phase margin by Tian's probe with no DC loop broken (deg) | at least 45 | 63.34 | 50.76 | 86.77 |  | 47.88 | 86.74 | 84.61 | 83.38 | 62.67 | met |
| auxiliary reference VGS/R loop, phase margin by Tian's probe with no DC loop broken (deg) | at least 45 | 85.21 | 86.28 | 83.74 |  | 84.45 | 85.75 | 85.5 | 83.92 | 85.51 | met |
| least headroom of every bias source and the DMGTR tail, drain-source voltage less saturation voltage (mV) | at least 150 | 214.7 | 165.1 | 268.9 |  | 175.1 | 192.1 | 224.1 | 236.2 | 170.5 | met |
| maximum voltage gain, code 0, 433.92 MHz, DMGTR core extracted (dB) | at least 15 | 17.5 | 17.13 | 16.43 |  |  |  |  |  |  | met |
| smallest adjacent gain step, codes 0 to 12, DMGTR core extracted with its wiring resistance (dB) | at least 1.5 | 1.836 | 1.783 | 1.837 |  |  |  |  |  |  | met |
| largest adjacent gain step, codes 0 to 12, DMGTR core extracted with its wiring resistance (dB) | at most 2.5 | 1.984 | 1.983 | 1.982 |  |  |  |  |  |  | met |
| capacitance of each mid node at code 0, 433.92 MHz, DMGTR core alone extracted with its wiring resistance (fF) | at most 1300 | 1146 | 1169 | 1128 |  |  |  |  |  |  | met |

The last four rows are the drawn core's, run by `signoff/ingavar_dmgtr.toml` on signoff's extraction
of the core with its wiring resistance. The gain row is locked; the step rows hold the specification's
limits on that extraction, and the mid-node row holds the plan's 1.3 pF. The configuration signs off
with no error in Magic's rules or the kit's KLayout deck, an LVS match and both its planted faults
caught. The core measures 66968 um2.

The trim search held code 6 at tt, ss_cold, tt_cold_lowv and every mismatch sample, code 2 at
ss_hot_lowv and code 7 at ff_hot, ff_cold_highv, ff_hot_lowv and ff_hot_lowv_rclow, all with the
core extracted with capacitance only. With the core as its schematic the search holds code 6 at tt,
ss_cold and ss_hot_lowv (`signoff sim` of the iip3 bench on the core's schematic view, commit
74f6eb3). Every figure that the gain, iip3
and noise benches printed in that run, at every corner, crossing and sample, is in
`doc/run_figures.txt` (`make run_record`): the gain at code 0 for each trim code, the code that each
search held and the NF at 27 and 85 C. Each block's shortest bench and the benches of the balance,
headroom, even-order, supply path, bias loop and trim targets at every corner and crossing are in
`doc/crossings.txt`, made by `make crossings` on commit 74f6eb3, whose circuit is that of the
run above. The block benches at tt are in `doc/block_benches_tt.txt`, made on commit 0582bef before the
core's redraw changed its ladder switches, and not made again since. trim_curve at tt in the crossings record
peaks at code 6, 6.83 dB above the nearer end code. With the package the supply ripple at
10 MHz reaches in_n by at most 0.58 of vdd's (supply_path), and the package costs 0.07 dB of IIP3 at
tt against an ideal supply.

The model row compares the Verilog-A model, with every parameter measured from block benches at
the corner, against the chain on the gain of codes 0 to 12 at trim code 7. Its planted fault wires
the ladder lines into the DMGTR stage in reverse order in the chain. The sequencer's planted fault,
which stops it one code early, is caught by the sequencer bench.

Every row of the specification is met at every corner, crossing and sample, with thin NF margins at
85 C (5.95 dB at ff_hot_lowv_rclow and 5.89 dB at ss_hot_lowv against 6 dB).
With the core's wiring resistance NF at ff_hot_lowv_rclow is 6.22 dB at code 7, against 5.82 dB with the core as its
schematic (`make crossing_noise`, `doc/crossing_noise.txt`, commit 74f6eb3). The trim line and the
noise changes that carry it were built over five revisions, each recorded with its figures in
`doc/design_notes.rst` (Trim line of auxiliary and tail current, and NF at ff_hot_lowv_rclow). The project's own targets are
missed where `signoff/pending` says: the ff cases hold the end code of the trim, the improvement is
under 10 dB at ff_hot, ff_hot_lowv and ff_hot_lowv_rclow, NF at 85 C is over 5.5 dB at five cases,
NF at ff_hot_lowv_rclow is over 6 dB with the core's wiring resistance, the gain spreads 4.68 dB over
the held codes and moves 1.25 dB over the trim codes at tt, the input stage's balance
misses 0.3 dB or 3 degrees at seven of eight cases, its 870 MHz even-order products reach -45.27 dBc against -46 dBc, and
the drawn core misses its targets of ladder wiring and auxiliary current (DMGTR core layout below).
The design review table is `doc/design_review.rst`, and the failures met on the way are in
`doc/design_notes.rst`.

## DMGTR core layout

![DMGTR core](doc/ingavar_dmgtr_layout.png)

`layout/ingavar_dmgtr.tcl` draws the DMGTR stage in Magic from the kit's device generators, with the
schematic's device names as its size variables. The core is drawn about one horizontal axis, and the
lower half is the mirror image of the upper with p and n exchanged. The two tail rows lie along the
axis on one source bar, with one finger of the tail diode inside each. Outward from them come the
main pair in ABBA over BAAB with dummies, the cascodes, and the auxiliary pair interdigitated beyond
its cascodes, each row with its mirror image in the lower half. The ladder runs in one row to the
right of the pair, the loads first and then the segments from the lowest resistance out, with the
upper halves' strips above the switch row and the lower halves' below it. Both mid buses are 6 um
wide on m3 and m4 over the strips' outer heads, and every head has a via array across it. The
sources of the tail, its diode and both pairs have contacts along their whole strip, and the main
and cascode units have sources on their outer strips. A spine on each side joins the two halves'
lines, with the two mid risers between two tail risers so that each sees the same neighbours. A
substrate ring with tap bars surrounds the pair, and the switch well is tied along its length.

`signoff/ingavar_dmgtr.toml` extracts the core with its wiring resistance (`parasitics = "rc"`) and
runs the locked gain row, the two step rows and the mid-node capacitance row on that extraction.

| Figure at tt | Schematic | Capacitance only | With wiring resistance |
|---|---|---|---|
| Gain at code 0, worst over trim codes 1 to 7 (dB) | 19.53 | 18.60 | 17.50 |
| Gain at code 0, trim code 6 (dB) | 20.74 | 19.84 | 19.31 |
| Smallest and largest step, codes 0 to 12 (dB) | 1.995, 2.116 | 1.995, 2.064 | 1.836, 1.984 |
| IIP3 at code 0, trim code 6 (dBm) | -3.30 | -1.06 | -1.61 |
| Improvement of the auxiliary pair (dB) | 13.00 | 14.63 | 12.36 |
| NF at code 0, 27 C and 85 C (dB) | 4.62, 5.13 | 4.73, 5.27 | 4.96, 5.52 |

Generated by `make core_views` on commit dfd05f3 (`doc/core_views.txt`); the uncommitted change
that its header notes was `doc/crossings.txt`, which `make crossings` was writing at the time. The gain is that of the
whole chain at code 0, the iip3 and noise benches hold trim code 6 in all three views, and the
improvement is IIP3 with the auxiliary pair on over that with it off. The buffer step added since acts at trim code 7
alone, so of these figures only the steps, which the gain bench takes over every trim code, could
move, and in the Results run the capacitance-only steps at tt are the same to 0.001 dB.

| Wiring check | Figure | Target |
|---|---|---|
| Wiring of each ladder half, segments 0 to 11 | 16.4 to 23.6 % of the half, loads 2.82 % | at most 1 % |
| the same without the strips' own heads | 13.8 to 18.4 %, loads 0.36 % | |
| the same without the switch fingers' own diffusion and contacts too | 0.70 to 1.86 %, loads 0.36 % | at most 1 % |
| Tail current against the schematic's | -0.42 % | within 2 % |
| Auxiliary current against the schematic's | -2.15 % | within 2 % |
| Largest difference between mid_p's and mid_n's coupling to one neighbour above 1 fF | 1.92 % (vss) | within 2 % |
| Common mode to differential rejection at code 0 | 81.1 dB (schematic 117.3 dB) | at least 50 dB |
| Least electromigration margin of 304 DC vias and straps at 90 C | 2.33 (main drain strip, first metal) | at least 2 |

From `make wiring` on commit 363ea10 (`doc/ingavar_dmgtr_wiring.txt`) and `make em` on commit 9daadfa
(`doc/ingavar_dmgtr_em.txt`), which draw the same layout. The ladder and auxiliary-current misses stand in `signoff/pending`; the design
notes give what was tried.

Three checks read the drawn core. `layout/ladder_wiring.py` solves the resistance network of a
resistance extraction for each ladder segment and the loads, and gives the wiring of each half as a
share of its strips' resistance at the nominal corner, against 1 %. Magic's extraction gives each
strip's heads a few ohm that the kit's model already holds in its contact resistance, and the
script prints them so that the double count can be taken out. Its last column also takes out the
wires that end on each switch finger's drain and source, the finger's own diffusion and contacts as
the extraction draws them, and leaves the wiring that the layout script draws. `layout/neighbours.py` lists the
coupling of mid_p to each net beside that of mid_n to the mirrored net. The `dmgtr_wiring` bench
simulates the extracted core beside its schematic, with ideal bias, and gives the currents, the
gain at every code and the common-mode rejection of both.

| Figure of dmgtr_wiring | Meaning |
|---|---|
| `tail_ma`, `aux_p_ma`, `aux_n_ma` | tail and auxiliary drain currents, summed over the fingers |
| `tail_error_pct`, `aux_error_pct` | drawn against schematic, the larger side for the auxiliary pair |
| `gain<code>_db` | differential gain from the core's inputs to its mid nodes at 433.92 MHz |
| `step_min_db`, `step_max_db` | the smallest and largest step between neighbouring codes |
| `cm_rejection_db` | differential output for a differential drive over that for a common-mode drive, code 0 |

Each figure has a `_schematic` twin from the schematic's core.

The chain benches of `signoff/ingavar.toml` and `signoff/ingavar_crossings.toml` simulate the project's own extraction of the core, capacitance only, from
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
`make crossings` runs each block's shortest bench and the benches of the balance, headroom, even-order and trim targets once at every corner and crossing, side by side, and writes `doc/crossings.txt`; with `RESUME=1` it keeps the cases that already gave figures in `build/crossings/` and runs only the others.
`make layout` draws the DMGTR core in Magic into `build/layout/` and extracts it into `build/extract/`, `make picture` draws `doc/ingavar_dmgtr_layout.png` from it, and
`make extracted_iip3` runs the iip3 bench at ss_cold with the core extracted and writes `doc/extracted_iip3.txt`.
`make em` lists every DC via and strap of the core with its current against the kit's limits at 90 C and writes `doc/ingavar_dmgtr_em.txt`.
`make core_views` runs the gain, iip3 and noise benches at tt on the core as its schematic, extracted with capacitance only and extracted with its wiring resistance, and writes `doc/core_views.txt`.
`make crossing_noise` runs the noise bench at ff_hot_lowv_rclow, trim code 7 held, in the same three views of the core, and writes `doc/crossing_noise.txt`.
`make wiring` extracts the core with wiring resistance, measures the wiring of each ladder half and load, compares the coupling of the two mid nodes, runs the core beside its schematic, and writes `doc/ingavar_dmgtr_wiring.txt`.
`make model` compiles the behavioural model into `build/model/ingavar.osdi`.
`make run_record` writes every figure that the gain, iip3 and noise benches printed in the last `make test` into `doc/run_figures.txt`.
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
| `layout/` | the Magic Tcl script that draws the DMGTR core from the kit's device generators, its extraction and finger merge for the chain benches, the wiring, symmetry and electromigration checks, and the script of its picture |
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
of commit 74f6eb3 above took 1982 s in all, 182 s over the specification's aim of 30 minutes, which
stands in `signoff/pending` as ci_time. The spec checks took 1834 s (`signoff/ingavar.toml`), 972 s
(`signoff/ingavar_crossings.toml`, five crossings) and 1080 s (`signoff/ingavar_dmgtr.toml`, whose
gain bench runs 112 operating points on the core with its wiring resistance), and the planted faults
of `signoff/ingavar.toml` 127 s after its spec check. ngspice's own count of analysis time, summed
over the runs of each bench, was as below. It counts elapsed time, so it grows when more runs than
cores share the machine, as they did here.

| Bench | Runs | Analysis time (min) |
|---|---|---|
| testmode | 8 | 63.3 |
| gain, corners and samples | 23 | 56.8 |
| gain, crossings | 5 | 9.8 |
| gain, the drawn core's configuration with wiring resistance | 3 | 45.2 |
| iip3, corners and samples | 50 | 62.0 |
| iip3, crossings | 35 | 49.6 |
| noise, corners | 22 | 9.1 |
| noise, crossings | 37 | 35.0 |
| function | 3 | 6.1 |
| function_long | 1 | 6.1 |
| startup | 3 | 1.4 |
| model | 6 of 36 ngspice runs that report a time | 1.4 |
| logic_bench | 1 | 0.9 |
| power, s11, dmgtr_iip3 | 3 | 0.3 |
| total | | 347.0 |

The input_loop, bias_loop, bias_op and dmgtr_mid_cap runs and 30 of the model bench's runs (its
operating point, AC and noise decks) print no analysis time and are not in the total. `.ci/run` prints each
configuration's bench times and its own wall time on every run.
