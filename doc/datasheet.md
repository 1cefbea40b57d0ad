# Ingavar datasheet

Ingavar is a receive-path RF programmable gain amplifier for a 433.92 MHz radio, on SKY130 1.8 V
devices. It takes a single-ended input from a 50 ohm source and drives a mixer differentially. A
common-gate and common-source input stage gives the match and the single-ended to differential
conversion. A DMGTR stage follows, in which an auxiliary pair biased near threshold cancels the
third-order transconductance of the main pair, and a switched res_high_po ladder across its outputs
sets the gain. A source-follower buffer drives the mixer. A beta-multiplier bias feeds every block
and, through a replica and a 3-bit trim, the auxiliary pair. In test mode a squaring detector gives
a DC voltage that follows the output amplitude, and a sequencer steps every gain code on a tester
strobe.

Code 0 gives the most gain, and each code up to 12 takes about 2 dB off. Codes 13 to 15 give the
gain of code 12.

## Pins

| Pin | Direction | Description |
|---|---|---|
| rf_in | input | RF input from a 50 ohm source, AC-coupled off chip (100 pF). It sits at about 0.35 V at tt, set on chip. |
| out_p, out_n | output | Differential output to the mixer, 1 pF per side. DC level about 0.90 V at tt. |
| det | analog output | Detector voltage, valid in test mode. Load up to 2 pF and down to 1 Mohm. Pulled to vss outside test mode. |
| gain[3:0] | input | Gain code. |
| trim[2:0] | input | Auxiliary-bias trim. Codes 1 to 7 raise the auxiliary pair's current in equal steps and lower the DMGTR tail, steeply at code 7, where the buffer's current rises. Code 0 turns the auxiliary pair off with the tail of code 4. |
| en | input | Enable. Low powers every block down and resets the sequencer. |
| test | input | Test mode. The sequencer then sets the code and the detector is on. |
| strobe | input | Tester strobe, one rising edge per 200 ns in test mode. |
| done | output | High once the test sequence has passed code 12. |
| vdd, vss | supply | 1.7 to 1.9 V, with the supply impedance given under Supply. |

The digital pins are 1.8 V CMOS. The operating temperature is -40 to 85 C.

## Normal mode

With en high and test low the gain pins set the code. The decoder turns on one more ladder segment
for each code, so the gain falls monotonically from code 0 to code 12.

The trim code is chosen once for each part at 1.8 V and 27 C and is then held at every supply and
temperature. Each trim code sets the auxiliary pair's current and the DMGTR tail together (bias_op at tt,
commit e09bbd1, the auxiliary current of one of its two devices):

| Trim code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Auxiliary device current at tt (uA) | 0 | 183 | 251 | 318 | 383 | 448 | 512 | 575 |
| DMGTR tail at tt (mA) | 1.26 | 1.78 | 1.61 | 1.43 | 1.26 | 1.08 | 0.90 | 0.46 |

At code 7 the bias block also gives the buffer one PMOS unit more, so that its noise and distortion
weigh less where the lower tail takes about 1 dB off the gain. The buffer's bias current then rises
from 43.9 to 56.3 uA (bias_op at tt, commit 74f6eb3), and each follower carries about 1.01 mA in
place of 0.79 mA.

The tester measures IIP3 at code 0 with two -30 dBm tones at 430 and 440 MHz, at trim codes 2, 4 and
6 and then at the two codes beside the best of them, and holds the best code measured, or the code
above it where that code's IIP3 is at most 3 dB lower. One code more auxiliary current raises the gain
and lowers the noise figure, which parts that peak at code 1 need more than their IIP3 margin. In
the chain runs, which take the DMGTR core extracted with capacitance only, a typical part holds
code 6, a part with slow devices and low resistors code 2, and fast parts code 7 (iip3, Results run).
With the core as its schematic the same search holds code 6 at tt, at ss_cold and at ss_hot_lowv
(`signoff sim` of the iip3 bench on the core's schematic view, commit 74f6eb3), so a part with slow
devices and low resistors holds code 6 there in place of code 2.

Gain per code at tt with trim code 7 and the DMGTR core extracted with capacitance only, from the
chain run of the model bench in the Results run (package in place). A typical part holds code 6,
where the gain at code 0 is 0.84 dB higher (19.84 dB in the gain bench of that run). With the core's
wiring resistance the steps at tt are 1.84 to 1.98 dB (`make core_views`), so every code below
code 0 sits higher against code 0 than the table gives, the more so the higher the code:

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Gain (dB) | 19.01 | 16.95 | 14.89 | 12.83 | 10.78 | 8.74 | 6.70 | 4.68 | 2.66 | 0.64 | -1.39 | -3.40 | -5.40 |

With en low every current is off and the outputs and det are low. At tt the supply current is then
below 1 uA (function_long). Fast parts at 85 C draw tens of microamperes with en low, because the
input stage's PMOS devices leak with their gates at vdd. The input stage alone draws 35.8 uA at
ff_hot (`signoff/pending`, off_current_corners).

## Supply

The part is specified in a package with 1 nH bond wires on rf_in and vdd, 0.5 nH of down-bonds on
vss, 0.3 pF on every pad and a regulator of 0.5 ohm output resistance, and every figure here is
taken with that network. It carries 736 pF of its own decoupling between vdd and vss at tt, MIM
plates over NMOS gate capacitance damped by a res_high_po array, so that the die sees 0.51, 0.87 and
0.59 ohm at 10, 433.92 and 870 MHz with the package (supply_impedance at tt, commit 36bf495).

The auxiliary pair draws a common-mode current at the tones' difference frequency (about 0.17 mA at
10 MHz in the two-tone test), and the supply's impedance there sets the ripple on vdd. The input
stage refers its CG gate decoupling and its drain loop's sense filter to vdd, so in_n follows that
ripple by at most 0.58 at 10 MHz at every corner and crossing (supply_path in `doc/crossings.txt`),
and little of it reaches the auxiliary gates. The part needs a supply impedance of at most 0.5 ohm at
10 MHz. With the specified 0.5 ohm regulator it loses 0.07 dB of IIP3 at tt against an ideal supply
(iip3 at tt on commit efcb9de, -1.06 dBm, against a copy of commit 96a8520 with vdd and vss driven
directly, -0.99 dBm, the same circuit). From 433.92 MHz up its own decoupling holds the rails, and up
to 10 nH in the vdd lead cost no IIP3 in the runs made.

## Test mode

With en and test high the sequencer owns the code. It starts at code 0 with the detector on. Each
rising edge of strobe advances the code by one, and the 13th edge raises done, which stays high
while test is high. The code stays at 12 after done. Dropping test returns the code to the gain
pins, clears done and turns the detector off.

| State | Entered by | Code | Detector | done |
|---|---|---|---|---|
| off | en low | ladder off | off | 0 |
| normal | en high, test low | from gain[3:0] | off | 0 |
| test k (k = 0 to 12) | test high, then k strobe edges | k | on | 0 |
| test done | 13th strobe edge | 12 | on | 1 |

| Timing | Value |
|---|---|
| en high to gain valid | 5 us at most |
| en high to test high | 5 us at least |
| test high to first strobe edge | 1 us at least, so det has settled from vss |
| strobe period | 200 ns, det read in its last 50 ns |
| strobe edge to done, code and det_en | within 10 ns in the sequencer bench |

The detector reads det = V0 + K A^2 through one pole near 5 MHz, where A is the differential output
amplitude. With a -30 dBm tone det falls at every code from 0 to 12.

## Results

Every row of the specification is run at the three corners, at the five crossings where the
crossings configuration runs it, and over fixed-seed mismatch samples at tt where a row draws them.
The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, resistors and capacitors high) and
ff_hot (ff, 1.9 V, 85 C, resistors and capacitors low). The crossings are ss_hot_lowv, ff_cold_highv,
ff_hot_lowv, ff_hot_lowv_rclow and tt_cold_lowv. The chain is simulated with the DMGTR core extracted from its layout,
capacitance only, and every other block from its schematic, except in the last four rows, where the
core's own configuration simulates signoff's extraction of the core with its wiring resistance. Every bench feeds the IP through the
package given under Supply. Worst is the worst figure over all of
these, and Where says where it was found.

Figures from the run of `.ci/run` on a clean clone of commit 74f6eb3, with the package and the
decoupling cell in every bench. The table is printed by
`python3 tools/results_table.py --datasheet build/signoff RUN` from that run's values.

| Row | Limit | Worst | Where | Source | Run | Status |
|---|---|---|---|---|---|---|
| maximum voltage gain, code 0, 433.92 MHz | at least 15 dB | 16.17 dB | ff_hot_lowv_rclow | chain, core extracted | CI, commit 74f6eb3 | met |
| smallest adjacent gain step, codes 0 to 12 | at least 1.5 dB | 1.846 dB | ss_hot_lowv | chain, core extracted | CI, commit 74f6eb3 | met |
| largest adjacent gain step, codes 0 to 12 | at most 2.5 dB | 2.177 dB | ff_cold_highv | chain, core extracted | CI, commit 74f6eb3 | met |
| codes 13 to 15 against code 12, largest difference | at most 0.05 dB | 0 dB | tt | chain, core extracted | CI, commit 74f6eb3 | met |
| IIP3 at code 0, auxiliary pair on, referred to 50 ohm | at least -12 dBm | -6.603 dBm | tt_cold_lowv | chain, core extracted | CI, commit 74f6eb3 | met |
| IIP3 with the auxiliary pair on, over its value with the pair off | at least 6 dB | 7.422 dB | ff_hot | chain, core extracted | CI, commit 74f6eb3 | met |
| DMGTR improvement, stretch goal | at least 12 dB | 14.61 dB | tt | chain, core extracted | CI, commit 74f6eb3 | stretch, met at code 6, which the search holds at tt on the extracted core and on its schematic |
| noise figure at code 0, 433.92 MHz, from .noise | at most 6 dB | 5.952 dB | ff_hot_lowv_rclow | chain, core extracted | CI, commit 74f6eb3 | met |
| smallest detector difference between adjacent codes 0 to 6, -30 dBm tone | at least 1 mV | 4.161 mV | ff_hot | chain, core extracted | CI, commit 74f6eb3 | met |
| adjacent codes 0 to 12 whose detector reading does not fall | at most 0 | 0 | tt | chain, core extracted | CI, commit 74f6eb3 | met |
| test-mode sequence faults: a missed or extra code step, done early, late or absent | at most 0 | 0 | tt | chain, core extracted | CI, commit 74f6eb3 | met |
| whole circuit from power-up, transient gain at code 0 | at least 15 dB | 16.96 dB | ss_cold | chain, core extracted | CI, commit 74f6eb3 | met |
| whole circuit, every code and mode change, faults | at most 0 | 0 | tt | chain, core extracted | CI, commit 74f6eb3 | met |
| bias start-up, enable or supply ramp to every bias current within 5 percent of final | at most 5 us | 1.447 us | ss_cold | chain, core extracted | CI, commit 74f6eb3 | met |
| supply power, worse of normal and test mode | at most 18 mW | 17.31 mW | tt | chain, core extracted | CI, commit 74f6eb3 | met |
| input return loss at 433.92 MHz, stretch goal | at most -10 dB | -11.76 dB | tt | chain, core extracted | CI, commit 74f6eb3 | stretch, met |
| model against transistors, gain per code, largest error | at most 0.5 dB | 0.0209 dB | ff_hot | model against the chain, core extracted | CI, commit 74f6eb3 | met |
| sequencer self-checking bench, failures | at most 0 | 0 | tt | model with the RTL in Icarus | CI, commit 74f6eb3 | met |
| outputs unknown after reset | at most 0 | 0 | tt | RTL in Icarus | CI, commit 74f6eb3 | met |
| routed logic, DRC and router violations | at most 0 | 0 | tt | routed standard cells | CI, commit 74f6eb3 | met |
| worst setup slack, slow and fast corners, 5 percent derate | at least 0 ns | 116.7 ns | tt | routed standard cells | CI, commit 74f6eb3 | met |
| worst hold slack, slow and fast corners, 5 percent derate | at least 0 ns | 0.2297 ns | tt | routed standard cells | CI, commit 74f6eb3 | met |
| DMGTR block alone, IIP3 with the auxiliary pair on over its value with the pair off | at least 6 dB | 12.02 dB | tt | DMGTR block, core extracted | CI, commit 74f6eb3 | met |
| input stage drain loop, phase margin by Tian's probe with no DC loop broken | at least 45 deg | 47.88 deg | ss_hot_lowv | input stage schematic | CI, commit 74f6eb3 | met |
| auxiliary reference VGS/R loop, phase margin by Tian's probe with no DC loop broken | at least 45 deg | 83.74 deg | ff_hot | bias block schematic | CI, commit 74f6eb3 | met |
| least headroom of every bias source and the DMGTR tail, drain-source voltage less saturation voltage | at least 150 mV | 165.1 mV | ss_cold | bias block schematic, DMGTR tail at DC | CI, commit 74f6eb3 | met |
| maximum voltage gain, code 0, 433.92 MHz, DMGTR core extracted | at least 15 dB | 16.43 dB | ff_hot | chain, core extracted with wiring resistance | CI, commit 74f6eb3 | met |
| smallest adjacent gain step, codes 0 to 12, DMGTR core extracted with its wiring resistance | at least 1.5 dB | 1.783 dB | ss_cold | chain, core extracted with wiring resistance | CI, commit 74f6eb3 | met |
| largest adjacent gain step, codes 0 to 12, DMGTR core extracted with its wiring resistance | at most 2.5 dB | 1.984 dB | tt | chain, core extracted with wiring resistance | CI, commit 74f6eb3 | met |
| capacitance of each mid node at code 0, 433.92 MHz, DMGTR core alone extracted with its wiring resistance | at most 1300 fF | 1169 fF | ss_cold | DMGTR core alone, extracted with wiring resistance | CI, commit 74f6eb3 | met |

Every row is met. The NF rows hold with 0.05 dB to spare at ff_hot_lowv_rclow and 0.11 dB at
ss_hot_lowv. With the core's wiring resistance NF at ff_hot_lowv_rclow is 6.22 dB at code 7
(`doc/crossing_noise.txt`). The model meets the chain within 0.021 dB of gain at every code and corner. Beside it the model bench
gives the model's NF, IIP3 and detector gain against the chain's (`doc/dynamic_range.txt`, commit
175880b): NF within 0.08 dB, detector gain within 2.6 %, and IIP3
1.1 dB low at tt, 1.4 dB low at ss_cold and 0.2 dB low at ff_hot, all at trim code 7. The model's DMGTR parameters come from a block deck whose inputs do not follow
vdd, so the supply's 10 MHz path to the auxiliary gates is not in them. The model's compression does
not change with the code, so its 1 dB compression point is the same at every code.

## Typical curves

The curves are drawn by `make plots` from `doc/dynamic_range.txt` (commit 175880b) and
`doc/block_benches_tt.txt` (commit 0582bef), both made before the buffer step at trim code 7. On the
circuit of the Results run, trim_curve at tt gives -0.53 dBm at code 6 and -7.36 dBm at code 7
(`doc/crossings.txt`, commit 74f6eb3).

![Gain per code](gain_per_code.png)

![IIP3 over trim code](iip3_trim.png)

![Noise figure per code](noise_figure.png)

![Detector reading per code](detector_per_code.png)

![Dynamic range per code](dynamic_range.png)

The dynamic range record of commit 175880b failed at 18 of the 39 compression sweeps, 5 at tt and 13
at ss_cold, where the model's output amplitude still moved by 0.020 to 0.028 dB between 63 and
100 ns against the record's 0.02 dB settling check, so the P1dB and range curves have gaps there. In
that record the model's a3 at trim code 7 is -62 per V^2 at tt against -9.1 before the trim line, and its input
P1dB is -15.5 dBm at tt and -15.2 dBm at ff_hot. This stands in `signoff/pending`.

## Behavioural model

`model/ingavar.va` is a continuous-time Verilog-A model of the analog chain, compiled by OpenVAF
(`make model` writes `build/model/ingavar.osdi`). It has the chain's analog pins and takes the
decoder's twelve active-low ladder lines and det_en as inputs, so the RTL can drive it through
d_cosim. The model bench measures every parameter at a corner from block benches, at trim code 7,
and writes them as a model card. The model's defaults are the tt card that the model bench measured on
commit 8b49df0, whose buffer step had 2 um switches, and the sequencer bench runs on them. The tt
card of the Results run differs from them by 0.12 % in a3 and less in every other parameter, and
reads:

| Parameter | Meaning | tt |
|---|---|---|
| rin, cin | input resistance and capacitance at rf_in | 52.7 ohm, 3.67 pF |
| gain0_db to gain12_db | voltage gain from rf_in to the differential output per code | 19.01 to -5.40 dB |
| phase0_deg to phase12_deg | its phase at 433.92 MHz | -56.7 to -38.3 degrees |
| a3 | third-order coefficient at rf_in | -83.2 per V^2 |
| noise_density | noise voltage at rf_in with a 50 ohm source | 0.601 nV/sqrt(Hz) |
| output_noise_density | noise voltage across the outputs that does not follow the gain | 1.72 nV/sqrt(Hz) |
| output_level | output common mode | 0.882 V |
| det_v0, det_k, det_pole | detector offset, gain and pole | 0.369 V, 18.8 per V, 4.97 MHz |

The gain is interpolated in dB between codes, and its phase is exact at the carrier. The compression
is a tanh whose series has the coefficient a3. The input stage's noise and the DMGTR stage's
input-referred noise make up noise_density, and the buffer's and ladder's make up
output_noise_density, split by the DMGTR block's noise at codes 0 and 12.

## Logic

The decoder and sequencer are synthesisable SystemVerilog (`logic/ingavar_ctrl.sv`). The kit's
OpenROAD flow places and routes them on sky130hd in a 60 um by 60 um block, timed at the slow
(ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty corners with a 5 % derate and strobe as
the clock. The figures are in the Results table.

## DMGTR core layout

![DMGTR core](ingavar_dmgtr_layout.png)

The core is drawn in Magic from the kit's device generators, about one axis with the lower half the
mirror image of the upper, the main pair in common centroid and the ladder in one row beside it, and
measures 66968 um2. With its wiring resistance each mid node carries at most 1.17 pF (ss_cold), the
steps run from 1.78 to 1.98 dB, and the common mode to differential rejection of the core alone is
81.1 dB at tt. Every DC via and strap carries at most half the kit's current limit at 90 C.
