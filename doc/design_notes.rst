Design notes
============

Each entry records a design failure met while building Ingavar, its cause and the fix.

Logic co-simulation at an operating point
-----------------------------------------

The plan ran the sequencer through d_cosim in every chain bench. An AC run of the chain showed every
shunt line low, which is code 12, whatever the gain pins said. d_cosim only updates its outputs on an
input event, so at the operating point they sit at zero. A second analysis in the same ngspice
process fails too, because Icarus' libvvp can run only once per process ("This VVP simulation has
already run and can not be reused").

Benches that start from an operating point (gain, noise, s11, iip3 and startup) therefore use the
synthesised netlist of the same RTL, written by Yosys into the kit's standard cells and simulated as
transistors. Benches that start from power-up (testmode, function, function_long and power) keep the
Icarus co-simulation and move en after time zero, so that the logic sees an event before the
analog blocks need its outputs. Both views drive the shunt switches through the kit's buf_2.

Detector sensitivity
--------------------

The first detector put a 4 um PMOS diode on the signal pair and sank the reference current in an
L = 0.15 um device at the det node. Its gain was 4 per volt, against the 16 per volt that the plan
sets at ff_hot. The small diode carried 42 uA with 1.35 V of source-gate voltage, so the signal pair
drains sat at 0.45 V, and the short reference sink had so little output resistance that it shunted
the filter resistor. The fix was a matched no-signal pair whose current reaches the det node through
a PMOS mirror and an L = 0.5 um NMOS mirror, a 8 um PMOS diode, and a replica at 0.3 uA/um that keeps
the pairs in weak inversion. The detector block bench (benches/blocks/detector_gain.sp, fixed 50 uA bias)
now gives 18.8 per volt at tt, 21.4 at ss_cold and 16.8 at ff_hot.

Buffer sink headroom
--------------------

A 2 um by 0.5 um bias diode at 50 uA gave the follower sinks 0.25 V of saturation voltage, over the
0.15 V that the plan allows at tt. The bias diode is now one 4 um finger, and each sink is eighteen
of them.

Input stage noise
-----------------

A CS device of 80 um at 3.2 mA gave a stage NF of 6.0 dB, with F - 1 of 2.0 from the CS channel alone.
The kit's nfet_01v8 at L = 0.15 um still has flicker noise comparable to its thermal noise at
433.92 MHz, and a longer channel raises the thermal excess factor. The CS device is now 720 um wide in
240 fingers at L = 0.15 um, near weak inversion at 46 mS for 2.6 mA, with F - 1 of 0.59.

Input stage replica current
---------------------------

The CG replica was first fed from a copy of the L = 0.15 um CS reference. DIBL between drain voltages of
0.47 and 0.84 V gave 37 to 66 uA instead of 50 uA, and rf_in moved from 0.30 to 0.53 V over the corners.
The bias current now enters an L = 1 um diode, and L = 1 um mirrors feed the replica and the CS
reference, which holds rf_in between 0.34 and 0.46 V. The CS reference itself keeps the CS length, so
the CS current is 1.75 times the width ratio and spreads from 2.3 to 3.0 mA over the corners.

Input stage linearity
---------------------

A 150 um CG device matched at gm/ID of 15, but its input conductance was nonlinear and the stage IIP3
fell to +2.6 dBm. At 120 um and 1.2 mA the stage gives +6.0 dBm.

DMGTR tail mirror
-----------------

An L = 0.5 um tail with 4 um fingers gave 1.39 mA at 0.184 V of saturation voltage, because its diode
sat at 0.84 V and the tail drain at 0.32 V. The mirror is now L = 1 um with 16 um fingers, and
vcm_main is raised to 1.30 V to put the tail node at 0.45 V.

DMGTR mid-node capacitance
--------------------------

With every switch at 20 % of its resistors the mid node reached 1.14 pF, 0.84 pF of it from the off
switches. The switch share went up to 23 % of the resistor halves (18.6 % of the segment), and the
cascode fingers were halved to 2.5 um, which gives 0.97 pF. The kit's PMOS carries source and drain
resistance outside the BSIM core, so its gds reads low. Switch resistance is taken from a 1 mV DC drop.

Ladder iteration
----------------

The first segment update gave each segment the whole conductance deficit at its code, so every later
segment corrected the lower ones again and the iteration diverged. Each segment now takes the
difference between the deficits at its own code and at the code below.

DMGTR auxiliary bias point
--------------------------

The DC zero of g3 (7.06 uA per auxiliary finger) gives a stage IIP3 of only +7.1 dBV in the two-tone run,
against +10.7 dBV at 5.95 uA per finger, because the stage's positive g5 matters at the test level. The
nominal bias is the two-tone optimum.

Auxiliary reference over temperature
------------------------------------

A review case held that the main pair's g3 falls as T^-3 and the auxiliary pair's as T^-1.5, so the
auxiliary current would have to fall with temperature, and proposed subtracting a share of the beta
multiplier's current from a VGS/R current. That subtraction was built and gave 1.34 and 0.72 times the
27 C current at -40 and 85 C. The DMGTR block, run with its tail following the beta multiplier, then
showed that the auxiliary current which maximises the two-tone IIP3 is 0.92 and 1.05 times its 27 C
value at -40 and 85 C, and that the DC zero of g3 lies at 1.16 and 1.03. Held at the 27 C value, the
stage improvement is 16.5, 17.4 and 14.5 dB at -40, 27 and 85 C. The reference is now the sum that
the plan first named, with the beta multiplier giving 66 % of it, and the replica follows 0.924, 1.000
and 1.049.

Auxiliary reference headroom
----------------------------

With a standard PMOS diode on the follower drain, the VGS/R stack exceeded the supply at -40 C and starved
the VGS device. The reference mirrors are pfet_01v8_lvt. A trim DAC stacked under the cascode finger kept
only 7 mV of headroom at ss, -40 C, 1.7 V, so the DAC now drives vaux through the auxiliary finger alone
and a fixed source feeds a separate cascode stack.

Bias start-up
-------------

At ff, 1.9 V, -40 C with resistors high, a 1 um by 1 um sense device could not hold the kick node low
against the pull-up, and the kick kept adding current to the loop. The sense device is now 4 um by 0.5 um
and the pull-up 0.42 um by 20 um. The trapezoidal integrator also showed microamperes of false supply
current after en fell, so the bias start-up bench uses Gear integration.

Auxiliary bias settling
-----------------------

After the bias block was retuned to 5.95 uA per auxiliary finger, function_long counted three faults
and the function bench read 14.6 dB at ss_cold. The gain was still rising 2 us after en. A single
replica finger charged vaux, which carries the 10 pF of the auxiliary coupling capacitors through the
gate resistors, at 6 uA. The replica and the trim DAC are now eight times wider at the same current
density, so vaux is unchanged and settles 0.6 us after en. The startup bench now also follows the
current of one auxiliary device, which it had left out.

DMGTR improvement in the chain
------------------------------

The DMGTR block with ideal, balanced 200 ohm sources improves its IIP3 by 17.4 dB. In the chain the
improvement is 5.6 dB at tt. The same loss appears with the input stage driving the DMGTR block from
ideal bias sources (-7.3 dBm at the mid nodes with the auxiliary pair on, -15.1 dBm with it off), so
it lies between these two blocks. Runs that ruled out causes:

- unequal source resistance (320 and 130 ohm) costs the block 1.9 dB, and a 20 degree phase error
  1.5 dB
- 1 nF of ideal decoupling on vaux, vcas_aux and vcm_main gains 1.7 dB
- more auxiliary current (vaux raised by up to 45 mV) gives no optimum, and smaller auxiliary
  coupling capacitors make it worse

The input stage puts second-order products on its outputs (at 10 MHz, -23 dBc on in_n and -35 dBc on
in_p, and similar levels near 870 MHz), and the pseudo-differential auxiliary pair mixes their common
part with the differential tones into third-order products. Adding those products at the measured
levels to the ideal sources of the DMGTR block bench (dmgtr_second_order) takes its improvement from
17.4 dB to 8.3 dB, which shows the mechanism. The input stage's even-order products, or the auxiliary
pair's response to them, must be cut before the dmgtr rows can be met. They stay on the pending list.

Noise source temperature
------------------------

The board's 50 ohm source was given temp=16.85 so that noise figure would be taken against 290 K.
A .noise run of that resistor alone shows that ngspice 45 puts it at 317 K at every circuit
temperature (instance temp=0 gives 300.15 K, so the instance value is added to 300.15 K). The noise
bench therefore read NF too high by 0.12 dB at tt. The source is now a plain resistor, and the
noise bench subtracts its own output noise (onoise_rsource) and adds the 290 K value in its place.
At tt with trim code 7 the chain read 5.37 dB before and 5.25 dB after this fix.

Buffer noise
------------

With the noise bench listing contributions by device, the buffer gave F - 1 of 0.57 at tt, more
than the DMGTR stage (0.47). Each follower sink (36 fingers at L = 0.5 um, 0.9 mA) put its channel
noise current straight onto the output, 0.16 of F - 1 each. The sinks now have about 150 ohm of
res_high_po degeneration, with 18 times that under the bias diode, which took the buffer to 0.34
and NF from 5.25 to 4.94 dB. The followers went from 40 um to 64 um, which lowers their own noise
and raises the chain's gain by 0.15 dB, and NF reads 4.83 dB at tt (5.52 dB at 85 C on typical
devices). The degeneration drops 0.13 V, and the sinks keep 0.52 V of margin at tt.

Input stage even-order products
-------------------------------

The input_even block bench (benches/blocks/input_even.sp) drives the stage with two -30 dBm tones at
430 and 440 MHz and prints the second-order products on in_p, on in_n and in their common part at
10 MHz and 870 MHz, at -40, 27 and 85 C. Each is in dBc against the per-tone fundamental on one
side, which is half the differential output. The first cut gave a common part of -28.2 dBc at 10 MHz
and -29.1 dBc at 870 MHz at tt and 27 C, with -23.6 dBc on in_n and -37.5 dBc on in_p at 10 MHz.

The planned fix, a PMOS device in current reuse with the NMOS CS device, did not work. Runs of a
400 um PMOS beside the 720 um NMOS, with the PMOS gate biased from an ideal source, gave these
products at 10 MHz and 27 C:

============  ========  =======  =======  ===========
PMOS current  in_n dc   in_n     in_p     common part
============  ========  =======  =======  ===========
0.27 mA       1.49 V    -25.2    -38.1    -29.7
0.53 mA       1.52 V    -25.4    -38.2    -29.9
0.94 mA       1.56 V    -24.7    -38.3    -29.3
1.47 mA       1.62 V    -19.8    -38.0    -24.9
============  ========  =======  =======  ===========

Two things stop it. With the load resistor to vdd, the PMOS can only take the current that the
resistor leaves, and above about 1 mA its source-drain voltage falls under 0.2 V and the output swing
drives it into triode. And the cancellation needs the CS side's second-order coefficient over its gm
to equal the CG device's, with the opposite sign. The kit's PMOS reaches only 4.2 to 6 per volt in
g2 over gm at any width that fits, the CG device had 5.7 and the NMOS CS device 6.9 of the wrong
sign, so an NMOS share of any size spoils the null. With the load to a rail, full current reuse
needs a resistor at mid-supply that is an AC ground at 10 MHz, which takes nanofarads.

The stage now has no NMOS CS device. A PMOS CS device with its gate AC-coupled from rf_in drives
in_n into a res_high_po load to vss, so its second-order product has the opposite sign to the CG
device's, and its drain sits at I R with no loop. The CG device is narrower (50 um at 1.8 mA in place
of 120 um at 1.2 mA), which lowers its g2 over gm from 5.7 to about 1.9 per volt and cuts the
second-order product that it leaves on rf_in by about 13 dB. The PMOS device then amplifies that
product from rf_in about equal and opposite to its own, and in_n carries almost none (-61 dBc at
10 MHz). What remains is the CG drain's own product, and the common part at tt is -49.6 dBc or lower.

Over the corners and crossings, with the temperature run at -40, 27 and 85 C in each, the common part
is at most -47.1 dBc (ff_hot, 870 MHz, 85 C):

==============  ======  ====================================
Corner          Worst   10 and 870 MHz at -40, 27 and 85 C
==============  ======  ====================================
tt              -49.6   -53.6 -50.2 -53.4 -50.0 -52.8 -49.6
ss_cold         -50.3   -59.2 -52.1 -63.9 -51.1 -68.3 -50.3
ff_hot          -47.1   -49.7 -48.2 -49.3 -47.9 -48.2 -47.1
ss_hot_lowv     -52.1   -58.3 -53.1 -59.2 -52.5 -59.5 -52.1
ff_cold_highv   -47.9   -52.1 -48.9 -51.5 -48.7 -50.3 -47.9
ff_hot_lowv     -48.4   -52.7 -48.9 -52.7 -49.0 -52.0 -48.4
tt_cold_lowv    -49.7   -54.2 -50.4 -54.0 -50.1 -53.3 -49.7
==============  ======  ====================================

The PMOS device is 600 um in 5 um fingers at L = 0.15 um and 2.7 mA, mirrored from a two-finger
diode fed by a copy of the ibias diode. Its current follows its drain voltage, so the mirror ratio
of 60 gives 2.2 to 3.4 mA over the corners. A 400 um device at 2.2 mA met the same products but gave
a stage NF of 4.74 dB. The sink is now five 1 kohm units, so that rf_in stays at 0.31 to 0.40 V with
the larger CG current, and the replica follows it with five units in series.

With en low the PMOS device, its gate at vdd, still leaked 16 uA into its load at ff_hot. An NMOS
switch of 100 um (about 5 ohm) now opens the load, and the stage draws 9.8 nA at ff_hot and 0.14 nA
at tt with en low.

Runs that traded the CG current against noise, at tt:

==============================  ===========  ===========  ==========
CG device                       common part  balance      stage NF
==============================  ===========  ===========  ==========
50 um, 1.8 mA, 200 ohm sink     -51.0 dBc    -0.19 dB     4.27 dB
50 um, 1.2 mA, 333 ohm sink     -41.0 dBc    -1.53 dB     3.83 dB
50 um, 1.5 mA, 267 ohm sink     -45.7 dBc    -0.23 dB     3.94 dB
40 um, 1.5 mA, 267 ohm sink     -48.9 dBc    -0.54 dB     4.05 dB
==============================  ===========  ===========  ==========

The 40 um device left only 0.8 dB of margin at ff_hot (-46.8 dBc) and a balance phase of -9 to
-13 degrees, so the stage keeps 50 um at 1.8 mA.

The cost is noise. The PMOS device gives less gm per mA than the NMOS device did (46 mS for 2.6 mA),
and the lower sink resistance adds its own noise, so the stage NF at tt rose from 3.42 dB to 4.33 dB
(3.32 to 5.32 dB over the corners and crossings). Larger loads on both sides gained 0.4 dB of gain
and no NF, because the PMOS drain capacitance already limits in_n at 433.92 MHz. The stage draws
4.6 mA at tt, about 0.6 mA more than the first cut. A 62.5 uA reference, which gives the PMOS device 3.2 mA,
lowers the stage NF at tt only to 4.20 dB, for 0.54 mA more and a common part of -48.2 dBc.

The balance at tt is -0.31 dB and -2.5 degrees, but it follows the process corner, from -2.19 dB at
ss_hot_lowv to +2.24 dB at ff_cold_highv, because the CG gain comes from an NMOS device and the CS
gain from a PMOS device.

No feedback amplifier was added, so the stage brings no loop and no stability bench.

In the chain, with the trim searched at 1.8 V and 27 C and then held, the DMGTR improvement is now:

=============  =========  ========  ==========  ==========
Corner         First cut  Now       IIP3 on     IIP3 off
=============  =========  ========  ==========  ==========
tt             6.09 dB    12.95 dB  -1.93 dBm   -14.88 dBm
ss_cold        5.39 dB    14.57 dB  -3.65 dBm   -18.22 dBm
ff_hot         5.65 dB    8.58 dB   -2.62 dBm   -11.20 dBm
ss_hot_lowv               10.75 dB  -0.99 dBm   -11.75 dBm
ff_cold_highv             6.71 dB   -12.31 dBm  -19.03 dBm
=============  =========  ========  ==========  ==========

The searches at tt, ss_cold, ff_hot and ff_cold_highv ended on trim code 7, the top of the DAC, with
IIP3 still rising (-5.07, -3.84, -3.21, -2.58 and -1.93 dBm at codes 2, 4, 5, 6 and 7 at tt), so the
range does not yet bracket the optimum there. At ss_hot_lowv the search ended on code 1. The chain NF
rose with the stage's, to 6.21 dB at tt (5.08 to 7.51 dB over the corners and crossings), against
the limit of 6 dB, and the chain now draws 16.87 mW at tt.

DMGTR layout rules
------------------

The first drawing of the core had 12,082 errors in Magic's full rules. Vias drawn at their minimum
size left no metal for the wider enclosure that the rules ask on one side, the tap rings had their
contacts as wide as their first metal, the capacitor stubs came within 1.34 um of the other plate's
top metal, and the middle of the main pair and the tail rows lay more than 15 um from a substrate
tap. Each via now gets metal pads 0.06 um wider than its cut area, the rings have 0.8 um of tap
with narrower contacts, the capacitor stubs start 2 um from the plates, and substrate tap bars run
between the rows of the main group and along both sides of the switch well. Magic's full rules and
the kit's KLayout deck then report no error.

DMGTR extracted mid-node capacitance
------------------------------------

The first extraction put 1.86 pF on each mid node, against 0.94 pF for the schematic without its
wire loads and the 1 pF of the gain budget. The generator's first metal ran the whole height of
every source and drain strip, and the m2 straps crossed the strips of the other terminal, so an off
switch coupled its two halves of the ladder, 62 fF for switch 11 alone. That coupling appears
between mid_p and mid_n and counts twice. First metal now covers 35 % of each strip, under its own
strap only, which gives 1.51 pF with the upper and lower ladder halves in two rows. Interleaving the
halves in one row, as the architecture's Layout section asks, makes the mid_p and mid_n straps 0.45
mm long and gives 1.60 pF. The devices alone, extracted finger by finger with every wiring capacitor
removed, give 0.98 pF, so the 1 pF cannot be met by wiring with the present switch sizes. Of the
remaining 0.62 pF, 0.46 pF comes through the ladder's inner nodes (0.28 pF of it from the switches'
drain to source coupling) and 0.21 pF from the mid nodes' own straps and columns. At that design the maximum gain with the core extracted was 17.7 dB at ss_cold. In the clean-clone
CI run of commit 0c712e7 it is 16.84 dB at ss_cold, the worst over trim codes 1 to 7, with 1.62 pF
on each mid node from the project's extraction.

DMGTR core redrawn to its wiring rules
--------------------------------------

The core is now drawn about one horizontal axis, the lower half the mirror image of the upper with p
and n exchanged, and the ladder sits in one row to the right of the pair with its upper halves above
the switch row and its lower halves below. The failures met on the way:

- Tcl's ``expr`` returns ``+35`` as the number 35, so the generator's contact coverage lost the sign
  that anchors it and the switches' source strips got first metal in their middle, away from their
  band. The coverages are now set as strings.
- With an odd finger count the generator turns the device round: its source strips are the odd ones
  and ``+`` covers the bottom. The tail units of 15 fingers took their full source contacts on the
  drain strips. The unit procedure now swaps both for odd counts.
- Via boxes 0.235 um tall joined the dummies' gates in Magic's own extraction but wrote no cut into
  the GDS that signoff judges, so signoff's match found the dummy gates open. Every via box is now at
  least 0.26 um.
- A 2.5 um cascode finger has no room for two 1.2 um bands, and they touched. The band height now
  follows the finger.
- Stubs of neighbouring rows crossed the same channel at the same place: a tail gate stub met a main
  source stub (itail to tail), and a cascode drain stub met a main drain stub (mid_p to mid_n). Each
  stub now takes the first free place among a few beside its unit.
- The substrate ring ran under the gate stub of the last cascode dummy and shorted vcas_aux to vss.
  The ring is now sized from the widest row.
- With every switch at its former width the extracted mid nodes carried 1.56 pF (dmgtr_mid_cap at tt
  on commit f16044f, capacitance only). Halving every switch in the schematic took the mid node from
  942 to 605 fF, so the switches' junction and overlap capacitance, and the 141 fF of drain to source
  coupling that the off switches add in the layout, are most of it. The switches are now 0.6 of
  their former width, 45 % of their two strips instead of 23 %, and each strip is shortened so that
  the segment keeps its resistance. The extracted mid node then carries 1.15 pF (commit acf2f16,
  capacitance only), and the schematic's steps at tt, ss_cold and ff_hot are 1.99 to 2.08 dB.
- With even finger counts a switch has one source strip more than drain strips, so its two sides see
  different contacts. Segment 0's upper half had 45.2 ohm of wiring and its lower half 33.2 ohm, and
  the core rejected common mode to differential by 49.0 dB with resistance (make wiring on commit
  e13f464). The switches now have odd counts, and the rejection is 61.1 dB.
- The right spine first had the auxiliary drain risers beside the mid risers. mid_p coupled 0.60 fF
  to aux_drain_p against 4.08 fF for mid_n to aux_drain_n (commit 262359e), and reordering left a
  7.7 % difference. The auxiliary drains now join on the left spine, and the two mid risers stand
  between two tail risers, which gives every neighbour within 1.92 % and 75.1 dB of rejection.
- The auxiliary current with resistance stayed 2.85 % under the schematic's with a 2 um vss riser,
  2.23 % with a 6 um riser and m4 on the auxiliary source bars, and 2.15 % with m5 over the riser
  (make wiring at tt). The auxiliary sources sit 0.64 to 1.37 mV above the vss pin. In signoff's
  extraction each auxiliary finger's source terminal reaches its contact through one resistor of
  82.6 ohm, and the path from there to the vss pin is 0.72 ohm (commit 34202ed), so most of the drop lies inside the
  generator's diffusion and contacts.
- Every ladder half misses the 1 % wiring target with signoff's resistance extraction, at 16.4 to
  23.6 % of the half. The strips' own heads take 5.2 ohm a strip, and the wires that end on each
  switch finger's drain and source, the diffusion and contacts that the extraction draws from the
  finger's terminal, take most of the rest. Without both the drawn wiring is 0.70 to 1.86 % of the
  half. First metal over the whole of every switch strip, tried on commit f29804b, left that figure
  within 0.1 % and put 1.37 pF on the mid node at ss_cold, so the switches keep 35 % cover.

Extracted core in the chain benches
-----------------------------------

The first clean-clone run with the core extracted failed. Magic's netlist keeps every finger as its
own transistor, 688 of them where the schematic has 22, and in that run, with every core busy, each
two-tone run of the chain took 6 to 16 minutes, so the iip3 and noise benches, which run the trim search, passed signoff's
30-minute limit for a run at every crossing. The gain bench, 112 operating points for trims 1 to 7,
took 7 to 16 minutes a corner. Magic's own merge was tried first, and the gain at code 0
fell from 17.6 to 14.9 dB, because it writes each merged device's summed drain and source areas
and ngspice multiplies them by m again, which put 50 times the junction capacitance on mid_p. The
project now extracts the core itself (layout/extract.tcl, capacitance only, every finger kept) and
merges fingers on the same four nets with the same size into one device with m and the fingers'
mean areas and perimeters (layout/merge_fingers.py), which is exact with no wiring resistance.
A 20 ns two-tone run took 15.6 s finger by finger and 2.8 s merged, run side by side. At tt the gain
at codes 0 and 1 agrees with the finger-by-finger netlist to 0.01 dB, and the gain bench gives 17.63
dB against 17.64 dB. Benches
that read the core's devices by name (margins, dmgtr_gain, dmgtr_poly, chain_noise) run on the
schematic in the block and crossing records, and the start-up bench reads the DMGTR's current at its
source in the bias block and as the drop on each load.

Off-state supply current
------------------------

The clean-clone run of the current-reuse input stage with the extracted core found one fault in
function_long at tt, an off-state supply current of 18.19 uA, against 1 uA. A transient from en high
to en low with a supply source for each block put 30.3 uA in the input stage 0.4 to 0.5 us after en
fell, and 0.8 uA a microsecond later. The only pull-up was a 1 um switch on the PMOS bias node
pref, which had to charge pref's 3.6 pF and, through Rbp (3.35 kohm), the 29 pF of Ccp on the CS
gate cs_gp. As that switch's drain-source voltage fell its current fell with it, and the four 600 um
PMOS devices went on conducting in weak inversion while cs_gp crept up. A 4 um PMOS switch now pulls
cs_gp to vdd directly, which adds a few fF to that node, and the same transient gives 0.66 uA in the
input stage 0.4 to 0.5 us after en falls. The record of function_long in the clean-clone CI run of
commit 0c712e7 gives 0.54 uA for the whole circuit, and the bench finds no fault.

Second-order products by kind
-----------------------------

The DMGTR injection bench (dmgtr_injection) separates the products. With the 10 MHz common mode alone
the block improvement is 8.4 dB, with the 10 MHz differential part alone 17.4 dB and with the 870 MHz
common mode alone 17.5 dB, so the whole loss comes from the common mode at f2 - f1. Scaled so that the
common mode at the auxiliary gates lies 36, 41, 46 and 51 dB below each tone, the improvement is 11.1,
13.2, 15.1 and 16.5 dB at tt.

Bias-node impedance
-------------------

With the bias block driving the DMGTR block, the block improvement with the first cut's products was
7.16 dB at tt, against 8.31 dB with 1 nF of ideal decoupling on vaux, vcas_aux and vcm_main. The
decoupling on vaux alone gave 8.18 dB, on vcas_aux alone 7.26 dB and on vcm_main alone 7.18 dB. The
replica diode on vaux, about 1 kohm with 0.8 pF, sits in series with the auxiliary gate resistors for
the common mode, so the gate network's high-pass corner fell and more of the 10 MHz product reached
the gates (-27.7 dBc against -30.1 dBc with the ideal capacitors). Ideal capacitors of 20, 50, 100 and
200 pF on vaux alone gave 8.06, 8.33, 8.31 and 8.25 dB.

vaux now carries 37 pF of MIM (twenty 30 um squares, which can lie over the DAC), and the cascode
replica runs at four times its first current (23 uA) with 7.4 pF on vcas_aux. The ideal decoupling
then changes the improvement by -0.14, -0.67 and +0.24 dB at tt, ss_cold and ff_hot with the first
cut's products, and by -0.62, -0.17 and +0.19 dB with the products at their budget level
(dmgtr_bias_decoupling). With 20 pF the ff_hot figures were +0.52 and +0.30 dB, so the larger
capacitor stays. The chain start-up takes 1.06, 1.54 and 0.72 us at tt, ss_cold and ff_hot, against
0.59, 0.99 and 0.39 us before. The function bench reads its gain 1.2 us after en, while vaux is still
settling at ss_cold, and gives 18.43 dB there against 19.38 dB with 20 pF.

With en low the 0.42 um pull-down emptied the 37 pF on vaux with a time constant of about 0.14 us,
and the supply current 0.5 us after en fell was 1.51 uA, over the 1 uA that function_long allows. The
pull-down on vaux is now 4 um wide, and vaux falls under 2 mV within 0.1 us. The pull-up on the LVT
mirror gates went from 0.42 to 2 um on the way, which alone left 1.51 uA.

Trim DAC range
--------------

The first DAC (a base of 12 units and 1 unit per code, a 6.25 % step) moved vaux only from 0.633 to
0.651 V at tt, and the search ended on code 7 everywhere. The DMGTR block with its common-mode
products held 46 dB below each tone gives 8.4, 10.7, 14.0, 15.2, 14.4, 13.0, 11.8 and 10.4 dB of
improvement at vaux of 0.620, 0.630, 0.640, 0.645, 0.650, 0.655, 0.660 and 0.670 V. With the first
cut's products the optimum moves to 0.665 to 0.670 V (9.0 dB), which is why the chain asked for the
top code. The DAC now has a base of 9.25 units and 2 units per code, an 11.6 % step at code 4. Codes 1
to 7 give 33.4 to 69.0 uA into the replica and vaux of 0.626 to 0.661 V at tt, and code 4 gives
51.2 uA and 0.646 V, the block optimum at the budget level.

The DMGTR block driven by the bias block, with the products at their budget level and at 1.8 V and
27 C as in the trim search, then gives these improvements per code:

======== ===== ===== ===== ===== ===== ===== =====
Process  1     2     3     4     5     6     7
======== ===== ===== ===== ===== ===== ===== =====
tt       9.61  11.74 14.30 15.76 14.40 12.94 11.94
ss       10.06 12.90 14.84 12.99 11.30 10.21 9.47
ff       6.45  7.07  7.60  8.05  8.42  8.73  8.97
======== ===== ===== ===== ===== ===== ===== =====

The tt and ss rows peak on an inner code at least 3 dB above both ends. The ff row (resistors low,
tail current 1.84 mA against 1.48 mA at tt) still rises at code 7 and reaches only 9.31, 9.48 and 9.52 dB
with 15, 30 and 45 uA added to code 7's 85 uA, so its optimum lies beyond any range that also keeps
the ss peak inside, and it is flat. That case is left open. In the first cut's chain, whose input stage
still puts its products at -27 dBc, the chain IIP3 at tt rises over every code (-9.42 dBm at code 1 to
-7.93 dBm at code 7, with -15.05 dBm at code 0, trim_curve), as the block predicts for those products.

Input stage in current reuse
----------------------------

The CS side is now an NMOS and a PMOS device in current reuse. Both gates are AC-coupled from rf_in,
the NMOS source goes to vss and the PMOS sources to vdd, and both drains drive in_n, so one current
gives gm_n + gm_p. The net second-order coefficient is g2_p - g2_n, and the sizes set it so that
in_n's product still cancels the common part of both outputs' products.

=============  ==========================  =====================================================
Device         Size                        Reason
=============  ==========================  =====================================================
Mcsp to Mcsp4  4 x 600 um, L = 0.15 um     a wide PMOS runs near weak inversion, where g2 over gm
                                           is 4 to 5 per volt, against 3.4 at 600 um
Mcsn           80 um, L = 0.15 um          near strong inversion, g2 over gm about 2 per volt, so
                                           it adds gm without spoiling the null
Mpref          12 of the 480 PMOS fingers  2.9 mA through the pair at tt
RLcs           2 x 280 ohm to cs_load      the load, with 20 pF on cs_load, so no DC current
Rsense, Rbn    3.9 kohm each               the drain loop, with 1.8 pF on cs_sense and on Ccn
Rbp            3.4 kohm                    PMOS gate bias, its noise at the gate is a quarter of
                                           the 900 ohm one's
=============  ==========================  =====================================================

A 1200 um PMOS drawn as one 240-finger device found no model bin, so the PMOS is four repeated
120-finger devices. At
2.7 mA a single 900 um PMOS measured gm of 31.7 mS and g2 over gm of 4.2 per volt, a 25 um NMOS
10.8 mS and 0.4 per volt, a 100 um NMOS 25.3 mS and 2.6 per volt.

Drain loop
~~~~~~~~~~

No resistor goes from in_n to a rail. in_n is sensed through Rsense onto cs_sense (1.8 pF, to vss
in this design and to vdd since the 10 MHz supply change described further on), which drives the
NMOS gate through Rbn, so the NMOS runs as a diode at low frequency and in_n sits at its
gate-source voltage, 0.87 V at tt, with the PMOS current set by its mirror. The RF load is
RLcs to cs_load, a node held by 20 pF and with no DC path but RLcs, so it carries no DC current.

The loop corners lie at about 22 MHz, well above the 10 MHz product, on purpose. With the sense
filter near 150 kHz (138 kohm and 7.3 pF) the common part at 10 MHz was -40 dBc at ss_cold and
-37.7 dBc at ss_hot_lowv, because the load to cs_load rises at 10 MHz (20 pF is 800 ohm there) and
in_n's product current no longer nulls at those corners. 550 pF on cs_load gave -52.6 dBc at
ss_cold, 80 pF -46.1 dBc and 40 pF -42.4 dBc, all too large. With the loop at 22 MHz its gain at
10 MHz holds in_n low there and the common part at ss_cold is -53.4 dBc. A 5.5 pF Ccn with a
2.1 kohm Rbn moved the loop's unity gain to 12 MHz and gave -44.8 dBc at ss_cold.

The input_loop bench (benches/blocks/input_loop.sp) opens the cell's Rsense body with an alter and
closes the loop through a copy of it and Tian's probe at in_n, so the loop stays closed at DC:

==============  ============  ============  ===============  ================
Corner          DC gain (dB)  Unity (MHz)   Phase margin     Gain at 10 MHz
==============  ============  ============  ===============  ================
tt              12.2          22.1          69.5             7.1
ss_cold         15.7          21.3          54.7             8.4
ff_hot          6.6           16.9          99.5             3.3
ss_hot_lowv     16.3          32.1          51.8             11.8
ff_cold_highv   6.9           11.3          99.7             0.9
ff_hot_lowv     7.6           11.4          94.8             1.0
tt_cold_lowv    12.4          22.5          67.7             7.4
==============  ============  ============  ===============  ================

Results
~~~~~~~

The block benches at tt give a stage gain of 18.8 dB, balance of +0.28 dB and -3.1 degrees, s11 of
-11.5 dB (zin 44.9 - j25.7 ohm, against -j13.5 with the PMOS device alone, from the wider PMOS
gates), stage NF of 3.79 dB and stage IIP3 of +7.7 dBm. The stage draws 4.77 mA (CG 1.75 mA, CS
pair 2.89 mA), rf_in sits at 0.35 V, in_p at 1.09 V and in_n at 0.87 V, and the smallest saturation
margin is 0.33 V (Mp2). With en low the stage draws 0.20 and 0.29 uA, and after en rises rf_in
settles in 0.55 us and in_n in 1.07 us. Stage F - 1 by device at tt:

==================  ======
Device              F - 1
==================  ======
Mcg                 0.361
Mcsn                0.270
RLcg                0.250
Rsink               0.238
Mcsp to Mcsp4       0.181
Rbn                 0.044
RLcs                0.032
Rbp                 0.013
==================  ======

The common part of the second-order products, worst over 10 and 870 MHz and -40, 27 and 85 C, in
dBc (input_even):

==============  ======
Corner          Worst
==============  ======
tt              -51.6
ss_cold         -53.4
ff_hot          -51.9
ss_hot_lowv     -58.3
ff_cold_highv   -50.5
ff_hot_lowv     -49.0
tt_cold_lowv    -51.2
==============  ======

The chain benches, noise and iip3, each at the trim code its search ends on:

==============  =====  ============  ============  ============  ===========  =============
Corner          Trim   NF 27 C (dB)  NF 85 C (dB)  IIP3 (dBm)    IIP3 off     Improvement
==============  =====  ============  ============  ============  ===========  =============
tt              7      4.94          5.41          +0.34         -15.2        15.5
ss_cold         7      5.22          5.65          -4.39         -17.3        12.9
ff_hot          7      4.85          5.55          -2.71         -12.0        9.3
ss_hot_lowv     1      5.76          6.22          -0.32         -11.7        11.4
ff_cold_highv   7      4.58          5.22          -12.72        -19.7        7.0
ff_hot_lowv     7      4.94          5.60          -8.44         -15.0        6.6
tt_cold_lowv    7      5.18          5.62          -4.53         -16.6        12.0
==============  =====  ============  ============  ============  ===========  =============

Supply power at tt, trim code 7, is 16.85 mW in normal mode and 17.76 mW in test mode. The gain at
code 0 (gain bench) is 18.74 dB at tt, 18.46 at ss_cold, 17.82 at ff_hot, 17.72 at ss_hot_lowv,
20.82 at ff_cold_highv, 17.46 at ff_hot_lowv and 18.48 at tt_cold_lowv, a spread of 3.36 dB.

Several targets are still missed. NF at 85 C is 6.22 dB at ss_hot_lowv, over the 6 dB limit. The
DMGTR improvement is under 10 dB at ff_hot, ff_cold_highv and ff_hot_lowv, where the stage's balance
(input_ac) is +1.3 dB and -5.7 degrees, +1.5 dB and -12.2 degrees and +1.2 dB and -10.2 degrees, and
IIP3 at ff_cold_highv is -12.7 dBm. The gain spread is 3.36 dB against 2 dB, and the power is
0.16 mW over the 17.6 mW target. The stage gives s11 of -10.3 dB at ff_hot_lowv, the worst of the
corners. The first round's stage, run in the same chain at ff_cold_highv,
gave IIP3 of -12.3 dBm and an improvement of 6.8 dB, so that corner was short before this change.

The current sets NF against power. With 11 reference fingers (3.07 mA in the pair) the chain NF at
tt was 4.87 dB and the power 18.10 mW, with 12 fingers (2.89 mA) 4.94 dB and 17.76 mW. A ratio of
40 gives 2.9 mA rather than 2.0 mA, because in_n sits about 0.2 V below the reference diode's drain
and the PMOS output conductance is high at L = 0.15 um.

Other steps, all at tt. A 25 um NMOS beside 1200 um of PMOS gave a stage NF of 3.99 dB and a chain NF
of 5.19 dB, the NMOS's F - 1 being 0.26 for its 11 mS. NMOS widths of 40, 60 and 80 um with the
same PMOS and load gave stage NF of 3.80, 3.66 and 3.58 dB but a common part of -49.9, -47.9 and -46.6 dBc,
since the NMOS's own g2 lowers the pair's g2 over gm. Widening the PMOS to 2400 um restored the
null. A resistor between in_p and in_n as the load pulled the CG gain down (in_p 7.2 dB, in_n
16.2 dB), since the CS side drives about twice the CG current and needs the lower load. Both loads
20 % above their first values gave a chain NF of 4.67 dB but a common part of -46.2 dBc at
ff_hot_lowv, so RLcg stays 8 % above its first value.

IIP3 at ff_cold_highv
---------------------

The crossing of fast devices at -40 C and 1.9 V with resistors high gives the chain its most gain
before the DMGTR stage, and so its lowest IIP3 referred to the port. Three designs were run there
with the trim searched at 1.8 V and 27 C and held:

==========================================  ===========  ===========  =========================
Design                                      IIP3 (dBm)   Improvement  Run
==========================================  ===========  ===========  =========================
first cut, NMOS CS device                   -15.08       5.03 dB      schematic, before the layout
PMOS CS device with its load to vss         -11.79       6.81 dB      core extracted, commit 986cd6a
NMOS and PMOS CS devices in current reuse   -12.18       7.07 dB      core extracted, commit b6542a4
==========================================  ===========  ===========  =========================

The PMOS device alone meets the row but misses NF at ff_hot and at both hot crossings (6.44 dB at
85 C on typical devices). Current reuse meets NF everywhere but at ss_hot_lowv, and misses IIP3 here
by 0.18 dB. The current-reuse stage is kept, and the row stays pending. The cause that remains is the
gain spread (DR11): cutting the input stage's gain at this crossing would restore the margin.

NF at ss_hot_lowv
-----------------

Slow devices at 85 C and 1.7 V with resistors low give the chain its least gain and its most noise.
The trim search there, at 1.8 V and 27 C on the same devices, holds code 1, so the auxiliary pair
adds the least gain too. Three designs were run there:

==========================================  ========  =========================
Design                                      NF (dB)   Run
==========================================  ========  =========================
first cut, NMOS CS device                   6.54      schematic, before the layout
PMOS CS device with its load to vss         7.08      schematic, before the layout
NMOS and PMOS CS devices in current reuse   6.48      core extracted, commit b6542a4
==========================================  ========  =========================

The first two figures were taken with the source at 317 K (see Noise source temperature) and before
the buffer's noise was cut, so they read high against the third by about 0.1 dB and 0.4 dB. The row
stays pending.

Chain detector run in the model bench
-------------------------------------

The model bench first read the transistors' detector gain from a 1.6 us test-mode run of the chain
with a 15 ps largest step, as the two-tone benches use. It ran for nine minutes at tt, three times
the rest of the bench. ngspice limits the step to the print step when no largest step is given, so
50 ps steps still took four minutes. With 200 ps steps the run takes 76 s, reads the tone's
amplitude 1 % low at both levels, and gives a detector gain within 0.1 % of the 50 ps run
(18.59 against 18.58 per volt at tt).

Reset test at time zero
-----------------------

The first reset test gave every input its level in its declaration. Icarus then missed the reset in
every case: done stayed unknown, and so did the shunt lines whenever test was high, because the rise
of clear at time zero came before the register's process first waited on it. The language leaves
that order open, and the kit's flip-flop resets on the level, so this is a race of the testbench and
not of the logic. The test now leaves the pins unknown for 1 ns and then drives them, so the reset
is an event that every register sees.

Supply decoupling and the package
---------------------------------

With the package in every chain bench (0.5 ohm of regulator output resistance, 1 nH vdd bond wire,
0.5 nH of vss down-bonds, 0.3 pF pads) and no capacitance between the rails, the chain's IIP3 at tt
fell from +0.39 to -5.50 dBm and the DMGTR improvement from 15.08 to 9.10 dB (iip3 bench, trim code
7). The die then saw 4.1 ohm at 433.92 MHz and 8.3 ohm at 870 MHz (supply_impedance bench).

The IP's decoupling is the cell ``ingavar_decoupling``. It is 100 units of 31 by 31 um, each a
cap_mim_m3_1 plate of 30 by 30 um over one nfet_01v8 of five 28 by 5 um fingers used as gate
capacitance. The plates (182 pF) sit directly between vdd and vss and carry the RF currents. The
NMOS gates (553 pF) reach vdd through 160 res_high_po strips of 5.73 by 1 um in parallel (0.81 ohm),
which is close to the square root of the package's 1.5 nH over the cell's 736 pF, so the bond wires'
resonance with the cell is damped. The area is about 0.10 mm2, estimated from the unit pitch and
the resistor strips, since the cell is not drawn. The kit's models carry no gate tunnelling current
(igcmod and igbmod are 0) and the NMOS sources, drains and bodies all sit at vss, so the cell draws
no DC current in simulation.

The supply impedance that the die sees at tt (supply_impedance bench):

==========  =============  ======

Frequency   With the cell  Package alone
==========  =============  ======

10 MHz      0.51 ohm       0.51 ohm
433.92 MHz  0.87 ohm       4.13 ohm
870 MHz     0.59 ohm       8.33 ohm
==========  =============  =============

With the cell, the largest impedance from 1 MHz to 2 GHz is 2.45 ohm, at 155 MHz.

Designs tried, each in the chain with the core extracted, at trim code 7 and with the package
(capacitors and resistors ideal unless named):

=============================================  ==========  ==============  ============  ===========
Decoupling                                     tt (dBm)    ff_cold_highv   ss_cold       ff_hot
=============================================  ==========  ==============  ============  ===========
ideal supply, no package                       +0.39       -12.15          -3.40         -2.14
package, none                                  -5.50       -13.07
package, 200 pF                                +0.70       -12.22          -3.61         -1.99
package, 500 pF                                -0.47       -12.24          -4.09         -2.11
package, 1 nF                                  -0.73       -12.26          -4.21         -2.17
package, 2 nF                                  -0.88       -12.27
package, 10 nF                                 -1.01
package, 100 nF                                +0.10
package, 1 nF with 0.5 ohm in series           -0.83
package, 2 nF with 0.3 ohm in series           -0.91                       -4.22
package, 400 pF and 1.6 nF behind 0.8 ohm      -0.67                       -4.16
package, 200 pF and 800 pF behind 1 ohm        -0.49                       -4.04
ingavar_decoupling                             -0.48       -12.27          -4.04         -2.25
=============================================  ==========  ==============  ============  ===========

The last row is the iip3 bench under signoff on commit 36bf495 with the trim searched (code 7 at every
corner), the rest are single runs at code 7. Under mismatch at tt (five samples) the cell gives
-3.91 dBm and 11.05 dB at the worst sample, against -3.57 dBm and 11.36 dB before the package. Each element of the package was also run alone at tt
with no decoupling: the vdd bond wire gave -4.24 dBm, the vss down-bonds -2.16 dBm and the
regulator's 0.5 ohm -1.10 dBm. With a 1 uF capacitor across the 0.5 ohm, which keeps its DC drop
and removes it at RF and at 10 MHz, the chain gave +0.36 dBm, so the regulator acts through its
10 MHz ripple and not through the lower supply.

Every decoupling from 500 pF up removes the bond wires' part and leaves about 1 dB at tt and 0.7 dB
at ss_cold, which no practical capacitance on the die removes: at 10 MHz a capacitance on the die
only lowers the 0.5 ohm of the regulator once it exceeds about 30 nF, and 100 nF brings the loss to
0.3 dB. With the regulator at 0.1, 0.2, 0.3 and 0.5 ohm and the cell in place, the chain gives
+0.65, +0.34, +0.05 and -0.48 dBm at tt. With 3 nH or 10 nH in the vdd lead in place of 1 nH it
gives -0.41 and -0.47 dBm, and with 10 nH and no regulator resistance +1.18 dBm.

The 10 MHz path runs through the auxiliary gates. In the two-tone run at tt with the cell, the
supply carries a 10 MHz current of 0.166 mA, almost all of it drawn by the DMGTR stage (the
tail-less auxiliary pair), against 1 uA by the input stage and 3 uA by the buffer. It leaves
85 uV of ripple between the die's rails. An AC run of the chain at tt shows that 1 V of vdd ripple
at 10 MHz puts 0.86 V of common mode on the auxiliary gates: in_p follows vdd by 0.85, in_n by 2.18
(the CS side's drain), and vaux by 0.22. The common part at the auxiliary gates at 10 MHz rises from
-57.9 dBc with an ideal supply to -53.1 dBc with the package and the cell, while at 870 MHz it stays
at -48.0 dBc against -46.5 dBc. The package therefore costs 0.87 dB of IIP3 at tt against the
0.5 dB target, and 0.12 dB at ff_cold_highv. Meeting the target with the 0.5 ohm regulator needs the
vdd to auxiliary-gate common-mode transfer at 10 MHz cut from 0.86 to about 0.5 (a 0.3 ohm
regulator, which scales the ripple by 0.6, costs 0.34 dB), mostly from the input stage's in_n, which gains
2.18 from vdd at 10 MHz. The bias cell's share is vaux's 0.22 from vdd at 10 MHz.

The 200 pF design gives more IIP3 than an ideal supply at tt and ff_hot, because its ripple at
870 MHz partly cancels the input stage's own common part there (-49.4 dBc at the auxiliary gates
against -46.5 dBc with an ideal supply). It was not kept. Its resonance with the bond wires at
290 MHz is undamped (15 ohm), it leaves 3.3 ohm at 433.92 MHz, and the cancellation rests on the
phase of today's input stage products.

With the cell, the chain benches at tt give: gain at code 0 17.67 dB (worst trim), steps 1.85 to
2.01 dB; function 18.81 dB; function_long no fault, with an off-state supply current of 0.46 uA
between 4.9 and 5 us (0.53 uA without the cell); testmode a smallest detector step of 5.47 mV with no fault; start-up 0.94 us;
power 17.66 mW in test mode and 16.76 mW in normal mode; s11 -12.3 dB; noise 5.06 dB at the
held code 7 (5.55 dB at 85 C); chain_noise at trim code 4 5.11 dB, against 5.14 dB before the
package. The detector block bench,
now fed through the package with the cell, gives 18.81 per volt as before.

The model bench's block decks (bias, input stage, DMGTR stage and detector) now feed their blocks
through the package with the cell on the die's rails, and so do the logic bench's, whose logic
drives the shunt lines through the kit's buf_2. The Verilog-A model's own decks and the dynamic range
decks simulate no transistors and keep an ideal supply. At tt the model then matches the chain's
gain per code within 0.0013 dB. Its IIP3 reads +1.24 dBm against the chain's -0.48 dBm, because the
DMGTR block deck drives in_p and in_n from ideal sources that do not follow vdd, so the 10 MHz path
above is not in the model's parameters.

From these runs the part needs a supply impedance of at most 0.3 ohm at 10 MHz, where the chain
loses 0.34 dB of IIP3 at tt against an ideal supply. At 870 MHz its own decoupling holds the die's
rails at 0.6 ohm, and 10 nH in the vdd lead (55 ohm at 870 MHz, the most that was run) costs nothing
against the 1 nH bond wire alone.

Supply ripple at 10 MHz and the input stage
-------------------------------------------

With the package and the decoupling cell, the chain lost 0.87 dB of IIP3 at tt against an ideal
supply, through the 10 MHz ripple that the regulator's 0.5 ohm leaves on vdd and that the input
stage passed on to the auxiliary gates. The CS PMOS gate cs_gp is tied to rf_in by Ccp, and rf_in
followed vss at 10 MHz, since the CG gate decoupling Cvg went to vss. Rbp and the PMOS gate
capacitance were too weak against Ccp there, so most of the ripple appeared as the PMOS gate-source
voltage and in_n followed vdd by 2.18 at tt.

The supply_path bench (benches/blocks/supply_path.sp) runs the chain on the board and package at
code 0 and trim code 7, puts 1 V of AC on the board supply and divides each node, taken against the
die's vss, by the ripple between the die's rails. It prints in_n, in_p, vaux and the common part of
the auxiliary gates ((gate_aux_p + gate_aux_n)/2 in the DMGTR stage) at 10 MHz and 870 MHz.

Every figure below is from a run of ``signoff sim`` at the case named, the new design's on commit
1338f93 and the old stage's on a copy of commit 7a95d16, each with the DMGTR core extracted.

Design
~~~~~~

Cvg now goes to vdd, eight units (14.4 pF), with one unit (1.8 pF) to vss, and Csense goes to vdd.
At 10 MHz and tt the CG gate then follows vdd by 0.88, its source rf_in by 0.48, the PMOS gate
through Ccp by 0.54 and the NMOS gate by 0.85, lifted by rf_in through Ccn and by Csense through the
drain loop. The PMOS gate-source ripple falls to about half, and the NMOS device draws a ripple
current that opposes the PMOS one. in_p and in_n now carry the ripple mostly in opposite phase, so little of it is common at
the auxiliary gates. At 433.92 MHz the decoupling cell holds vdd to vss, so the change moves the
chain's gain by 0.03 dB. The unit of Cvg left on vss keeps the block bench's balance phase within 3
degrees at tt, where the block bench's supply has no decoupling cell and all nine units on vdd gave
-3.3 degrees. No resistor, device or current is added, and the cell grows by three MIM units (2700 um2).

The supply_path bench over every corner and crossing, before and after, the ripple on each node
over the ripple between the rails:

==============  =============  =============  ==============  ==============  =================
Case            in_n 10 MHz    in_p 10 MHz    auxiliary       vaux 10 MHz     auxiliary common
                before, now    before, now    common 10 MHz   before, now     870 MHz
                                              before, now                     before, now
==============  =============  =============  ==============  ==============  =================
tt              2.18, 0.68     0.86, 0.85     0.85, 0.10      0.22, 0.03      0.66, 0.97
ss_cold         2.41, 0.47     0.88, 0.94     1.00, 0.17      0.22, 0.04      0.88, 0.24
ff_hot          2.06, 0.93     0.83, 0.78     0.75, 0.14      0.22, 0.04      0.30, 0.83
ss_hot_lowv     1.83, 0.73     0.74, 0.65     0.65, 0.09      0.19, 0.03      1.18, 1.13
ff_cold_highv   2.52, 0.77     0.88, 1.01     1.07, 0.11      0.23, 0.02      0.25, 1.51
ff_hot_lowv     2.48, 0.79     0.85, 0.95     1.06, 0.08      0.23, 0.02      0.11, 1.07
tt_cold_lowv    2.01, 0.58     0.87, 0.86     0.80, 0.14      0.20, 0.04      0.73, 0.36
==============  =============  =============  ==============  ==============  =================

in_n over vdd is at most 0.93 (ff_hot), inside the budget of 1. The vaux ripple falls with the
common part, since it came back from the auxiliary gates through their bias resistors. The 870 MHz
common part rose at four cases and fell at three. At 870 MHz the die's rails move together against
the board's ground through the bond wires and the ripple between them is small, so in_p and in_n
read 6 to 8 times it at every case before and after, and the iip3 bench rather than this ratio gives
what the 870 MHz path costs.

The input stage block benches at tt, before and after:

=========================================  ================  ================
Bench, figure                              Before            Now
=========================================  ================  ================
input_ac, stage gain                       18.86 dB          18.75 dB
input_ac, balance                          +0.49 dB, +0.5°   +0.27 dB, -2.9°
input_ac, s11 at the block's port          -11.89 dB         -12.44 dB
input_noise, stage NF                      3.809 dB          3.806 dB
input_even, worst common part              -48.1 dBc         -50.4 dBc
input_loop, phase margin                   68.97°            69.29°
input_loop, unity gain                     22.35 MHz         22.22 MHz
s11, chain                                 -12.32 dB         -12.17 dB
input_enable, rf_in settled after en       0.55 us           0.77 us
startup, chain                             0.943 us          0.945 us
=========================================  ================  ================

The chain's s11 loses 0.15 dB, as the CG gate now sees the small RF voltage between the die's
rails, and rf_in settles later after en since Mp2 charges nine units in place of six. input_even's
common part is better at both frequencies and all three temperatures. The product on in_n alone at
10 MHz rose from -61.6 to -59.5 dBc at 27 C, and the one on in_p fell.

Chain results at tt
~~~~~~~~~~~~~~~~~~~

The iip3 bench (trim searched and held) was run at tt with the package and once more on a copy of
the board whose supply source drives vdd and vss directly. The bias block is today's, so the
figures that count are the differences between package and ideal supply.

======================================  ==========  =============  ========  ==============
Design                                  Package     Ideal supply   Package   Gain, code 0,
                                        (dBm)       (dBm)          cost      trim code 7, AC
======================================  ==========  =============  ========  ==============
as before                               -0.48       +0.39          0.87 dB   19.75 dB
Cvg and Csense to vdd (this design)     +0.13       +0.35          0.22 dB   19.73 dB
DMGTR gate coupling corners raised      +3.40       +4.17          0.78 dB   18.72 dB
======================================  ==========  =============  ========  ==============

Every run held trim code 7. With the package the DMGTR improvement is 14.82 dB now against 14.22 dB
before, and the mismatch samples at tt give -0.82 to +4.26 dBm on trim codes 5 to 7. The gain bench
gives 17.65 dB at tt at the worst trim code (17.67 dB before) and 19.73 dB at trim code 7, so the
design spends 0.02 dB of gain.

The other way, studied on a copy, put three of each of the DMGTR's gate resistors in parallel (R3
and R4 from 6.5 to 2.2 kohm, R5 and R6 from 2.5 to 0.83 kohm), which raises every gate corner three
times with their phases kept. It cut the common part at the auxiliary gates at 10 MHz only from 0.85
to 0.49 and left in_n at 2.20, and it raised the IIP3 by 3.9 dB with the package for 1.04 dB of gain
(a single AC run at code 0 and trim code 7, not the gain bench). Its IIP3 rose as much with an
ideal supply (+4.17 against +0.39 dBm), so its gain in IIP3 does not come through the supply path,
and the package still costs 0.78 dB with it. The two changes act on different paths and could be
combined, at the cost in gain of the raised corners.

Designs tried
~~~~~~~~~~~~~

The bias path of the PMOS gate cannot be made low at 10 MHz and high at 433.92 MHz with resistors and
capacitors, since the magnitude of such an impedance never rises with frequency. Whatever path holds
cs_gp to vdd at 10 MHz also shunts rf_in at 433.92 MHz. Rbp at 200, 500 and 1000 ohm with an ideal
10 nF to vdd gave in_n over vdd of 0.78, 1.48 and 1.91 at tt. Rbp of one 5.73 by 2.9 um strip with an
ideal 100 pF to vdd gave 0.99, but its noise took the stage NF from 3.81 to 4.57 dB. Cvg to vdd alone, all
six units, gave 0.88 at tt and 1.03 and 1.05 at ff_hot and ff_hot_lowv. Csense to vdd alone gave
1.84 at tt. With Csense on vdd, splits of Cvg between vdd and vss gave at tt and ff_hot:

==================  ================  ================  =========================
Cvg units, vdd/vss  in_n at tt        in_n at ff_hot    input_ac balance at tt
==================  ================  ================  =========================
6/0                 0.58              0.85              +0.23 dB, -3.3°
8/1                 0.68              0.93              +0.27 dB, -2.9°
6/1                 0.74              0.98              +0.27 dB, -2.8°
8/2                 0.79              1.02              +0.30 dB, -2.6°
5/1                 0.78              1.02              +0.26 dB, -2.7°
==================  ================  ================  =========================

An ideal resistor of 150 to 500 ohm in series with the vdd units, which keeps the CG gate on vss at
433.92 MHz, held the block's balance better but raised the stage NF to 3.86 to 3.99 dB.

Input stage bias from a constant-gm cell
----------------------------------------

This design was built and run in commits 9fce92a to 6a33807 and then taken out again, so the input
stage is still the current-reuse stage described above. It brought the balance at ff_cold_highv from
+1.50 dB and -12.2 degrees to -0.15 dB and -6.7 degrees, but met the 0.3 dB and 3 degree budget at only
two of the seven cases, widened the chain's maximum gain between ss_hot_lowv and ff_cold_highv from 16.60 to 19.82 dB to 15.68 to 20.45 dB, and
raised the chain's NF at ss_hot_lowv from 6.48 to 7.12 dB, further from the 6 dB limit. The sections
below describe it as it was run.

The CG device ran near strong inversion and the PMOS CS devices near weak inversion, both biased
from the beta multiplier's current, and the CS mirror gave 2.9 mA from a ratio meant for 2.0 mA
because in_n sat 0.21 V below the reference diode's drain. In the chain the stage's currents
followed ibias_input, which the bias block sets to 35 uA at ff_cold_highv and 72 uA at
ss_hot_lowv. Fed the same way in a scratch run of the block, the old stage drew 6.4 mA in its CS
pair at ff_hot and 1.3 mA at ss_cold, and 2.3 mA in its CG at ss_hot_lowv, past the current
where the CG's gain peaks.

Design
~~~~~~

The CG gate now comes from a constant-gm cell built of the CG's own device, and the CS current is
held by a servo to a copy of the cell's current. ibias only kicks the cell at start-up, so no
current of the stage follows it.

=============  ===============================  ===================================================
Device         Size                             Reason
=============  ===============================  ===================================================
Mrep           2 fingers of the CG, 2.08 um,    diode side of the cell, at the CG's finger and
               L = 0.15 um                      density; its gate is vg, which drives the CG
Rrep1 to 5     5 x 1 kohm in series             puts the diode side's source at the CG's source
                                                level (25 x the 200 ohm sink)
Mgm            8 fingers, 8.32 um, L = 0.15 um  wide side, K = 4
Rgm            W = 5.73 um, L = 10 um           the cell's resistor, a strip of RLcg's width,
                                                set for 1.9 mA in the CG at tt
Rgmdeg1 to 5   5 x 1 kohm in series             the wide side's copy of Rrep1 to Rrep5
Mpa, Mpb       pfet_01v8_lvt, 32 um, L = 2 um   cell mirror; the standard PMOS needs about 1.2 V
                                                of source-gate voltage at L = 1 um, which leaves
                                                the wide side in triode
Rloop          W = 5.73 um, L = 2 um            about 180 ohm between Mpb and vg, the point where
                                                the loop bench opens the cell's loop
Mkick          2 um, L = 0.5 um                 start-up sense; sinks ibias once vg is up
Mstart         1 um, L = 0.5 um                 start-up; ibias pulls its gate up and it pulls
                                                the mirror gate pgm down while the cell is off
Moffm          1 um                             off: pgm to vdd
Mpz            pfet_01v8_lvt, 32 um, L = 2 um   CS reference, one copy of the cell current
Mrm            3 um, L = 0.15 um                CS sense; its gate is cs_sense, the DC of Mcsn's
                                                gate, so it carries about 1/28 of the CS current
Mz             1.4 um, L = 0.15 um              turns the sense error into the current of the
                                                Mpref diode; its gate sits near in_n's level, so
                                                Mrm's drain does too
Cz             11 pF                            the servo's dominant pole
Moffz          1 um                             off: the servo node to vss
Mcsp to Mcsp4  4 x 600 um, L = 0.16 um          at 0.15 um the PMOS output conductance doubles at
                                                ff and the CS gain falls 2 dB against the CG's
Mpref          12 fingers, L = 0.16 um          the servo's diode, at the CS length
RLcg           2 x 700 ohm (L = 11 um)          CG load, set for balance at tt
Cinp           MIM 7 um by 7 um, about 0.1 pF   sets the balance phase at tt near zero
Rbn            3 kohm (L = 2.3 um)              drain loop's second pole at 29 MHz, for 48
                                                degrees of margin at ss_hot_lowv
=============  ===============================  ===================================================

The servo compares Mrm's current with Mpz's copy of the cell current at cs_set and moves the
current in the Mpref diode until they agree, so the CS current is a fixed multiple of the cell's
current whatever in_n's level. Its loop passes through Rsense, the point where input_loop opens
the drain loop, so input_loop's phase margin covers both loops.

Normal operation at tt (commit 6a33807, block benches with the package): the stage draws 4.65 mA
(CG 1.94 mA, CS pair 2.41 mA, cell and servo 0.3 mA), rf_in sits at 0.39 V, the gain is
18.51 dB, the balance -0.38 dB and +2.1 degrees, s11 -11.8 dB, NF 3.89 dB and IIP3 +9.9 dBm.

Block benches
~~~~~~~~~~~~~

Every input block bench now feeds the cell through benches/package.spice, its supply through
package_supply and rf_in through package_rf, with the loads returned to the die's vss. They keep
the ideal 50 uA on ibias, since ibias no longer sets any current of the stage. The new bench
benches/blocks/input_gm_loop.sp opens Rloop with an alter and closes the cell's loop through a
copy of it and Tian's probe at vg. The cell's loop feeds back positively with a gain under one, so
it has no unity crossing and no phase margin; the bench prints the loop gain and its peak over
frequency instead. The new bench benches/blocks/input_ramp.sp ramps the board supply over 2 us
with en tied to it and prints when vg reaches 95 % of its final value. Neither new bench is in the
project's bench list yet; their figures here come from plain ngspice runs with signoff's corner
settings.

Results over the corners and crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Commit 6a33807, block benches with the package (input_op, input_ac, input_noise, input_loop,
input_even, input_gm_loop). The common part is the worst over 10 and 870 MHz and -40, 27 and
85 C.

==============  ========  =======  =========  =========  =====  ======  ========  =======  ========
Corner          Stage mA  Gain dB  Balance    Balance    s11    NF dB   Common    Drain    Cell
                                   dB         degrees    dB             part dBc  loop PM  loop dB
==============  ========  =======  =========  =========  =====  ======  ========  =======  ========
tt              4.65      18.51    -0.38      +2.1       -11.8  3.89    -49.1     59.3     -4.5
ss_cold         3.44      19.29    -0.60      +0.8       -11.5  3.20    -47.9     50.3     -3.0
ff_hot          6.21      17.49    +0.79      +2.7       -12.4  4.55    -49.1     79.4     -5.4
ss_hot_lowv     4.55      17.27    -0.87      +7.8       -12.5  4.99    -48.0     48.2     -6.8
ff_cold_highv   5.56      19.56    -0.15      -6.7       -11.1  2.88    -48.8     82.6     -2.4
ff_hot_lowv     3.97      17.48    +0.98      -4.6       -11.1  4.50    -47.9     73.9     -5.2
tt_cold_lowv    4.03      18.92    -0.17      +2.1       -11.8  3.30    -48.0     60.8     -3.1
==============  ========  =======  =========  =========  =====  ======  ========  =======  ========

rf_in sits between 0.32 and 0.43 V and the stage IIP3 between +6.8 and +12.0 dBm. A supply ramp
of 2 us with en tied to the supply starts the cell at every corner and crossing (input_ramp, vg
within 5 % of its final value 0.01 to 0.67 us after the ramp ends), and after en rises rf_in
settles in 0.6 to 1.8 us (input_enable). With en low the stage draws 18 nA at tt.

Several targets are missed. The balance is within 0.3 dB at two of the seven cases and within
3 degrees at four, with +0.98 dB at ff_hot_lowv and +7.8 degrees at ss_hot_lowv the worst. The
stage gain spans 2.3 dB against 1 dB. Mpb sits at the edge of triode (saturation margin -0.07 V
at ss_hot_lowv, -0.04 V at ff_hot, +0.02 V at tt, input_op).

Why the balance does not hold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The constant-gm cell does not hold gm times R at this density. In an operating point of the cell
(commit 174143a) the diode side's gm times Rgm is 0.40 at tt, 0.29 at ss_hot_lowv and 0.54 at
ff_cold_highv. Its diode side carries 5 kohm of source resistance to sit at the CG's source
level, and so does the wide side, which takes the loop gain to -2.4 to -6.8 dB (input_gm_loop)
and makes the current sensitive to every difference between the sides. The wide side's
drain-source voltage is 0.44 to 0.67 V below the diode side's, and at L = 0.15 um the CG's output
conductance is 0.55 of its current per volt at tt, so that difference shifts the threshold by
about as much as the resistor's drop.

Nor does the CG's gain follow its gm. With the CG's replica current swept from 40 to 110 uA at
tt, ss_hot_lowv and ff_cold_highv (scratch deck, old stage, 50 ohm port without the package), the
CG gain peaked at 75 to 90 uA at 12.94, 11.66 and 14.07 dB, and fell beyond it as in_p neared the
CG's triode edge, so no current brings ss_hot_lowv and ff_cold_highv within 2.4 dB of each other.
Its output conductance (0.95 mS at tt against the 2.6 mS of RLcg) and the temperature set that
gain more than the current does. Wide sides of K = 8 and K = 2 (each with Rgm set for the same
current at tt) moved the balance by at most 0.07 dB and 0.30 dB, with the same pattern over the
corners.

The CS gain fell at the ff corners. With the PMOS at L = 0.15 um the CS pair's output conductance
was 5.7 mS at tt, 10.3 mS at ff_hot, 13.4 mS at ff_cold_highv and 3.5 mS at ss_hot_lowv, against
7.1 mS for RLcs, and the balance was +1.6 to +2.4 dB at every ff corner and crossing and -0.7 to
+0.8 dB elsewhere. At L = 0.16 um that split narrows to 1.9 dB, and the load and the output trim
centre it. The phase error follows the passives and the temperature, -6.7 to +7.8 degrees, as it
did before (-8.8 to +7.5 degrees for the old stage with the package).

The even-order null needs CG current. With the cell set for 1.75 mA at tt (commit 9fce92a) the CG
ran at 1.24 mA at ss_cold and 1.41 mA at tt_cold_lowv, and the common part rose to -44.9, -44.3
and -43.5 dBc at ss_cold, tt_cold_lowv and ff_hot_lowv. Raising the cell to 1.92 mA at tt restored
-46.2 dBc or lower everywhere, with the CG at 2.43 mA at ff_hot against 2.28 mA. Sense widths of
2.2 and 2.8 um in place of 2.45 um moved the common part by under 1 dB.

Designs tried, with the package (block benches or scratch decks run the same way):

============================================  ==============  ==============  =======  =======  =====
Design                                        Balance dB      Balance deg     Common   NF tt    Gain
                                                                              part     dB       span dB
============================================  ==============  ==============  =======  =======  =====
old stage, ideal 50 uA ibias                  +0.27 to +1.77  -8.8 to +7.5    -47.5             2.04
cell 1.75 mA at tt, CS servo (9fce92a)        -0.66 to +1.98  -8.1 to +8.2    -43.5    3.88     1.91
as above, CS PMOS at L = 0.18 um              -1.65 to -0.10  +1.4 to +11.1   -41.2             2.90
cell 1.92 mA at tt, sense 3 um (174143a)      +0.03 to +2.39  -6.6 to +8.8    -46.2    3.93     2.10
as above, cell mirror L = 1 um, 64 um         -0.24 to +2.12  -7.0 to +8.9    -44.2             1.84
as 174143a, CS PMOS at L = 0.17 um            -0.53 to +1.06  -0.6 to +11.2   -44.0             2.67
as 174143a, CS PMOS at L = 0.16 um            -0.29 to +1.59  -3.3 to +10.2   -47.4             2.29
L = 0.16 um, RLcg 700 ohm, Cinp (6a33807)     -0.87 to +0.98  -6.7 to +7.8    -47.9    3.89     2.29
============================================  ==============  ==============  =======  =======  =====

The old stage's NF without the package was 3.79 dB at tt. The L = 0.18 um PMOS loses the 870 MHz
null (-41.2 dBc at ff_cold_highv). The L = 1 um mirror takes Mpb out of triode (0.06 V of margin
at ss_hot_lowv) but spreads the cell current from 1.22 mA (ss_cold) to 2.69 mA (ff_hot), and the
common part at ss_cold rises to -44.2 dBc. A CG cascode with its gate held at a fixed 1.45 V,
tried early in a scratch deck without the package, widened the balance to -3.1 to +3.9 dB. The
L = 0.16 um PMOS raised the drain loop's gain, and its margin at ss_hot_lowv fell from 51.2 to
46.0 degrees; Rbn of 3 kohm in place of 3.9 kohm restores 48.2 degrees for 0.03 dB of NF at tt.

What would meet the balance is a CS side whose output conductance does not follow the process,
a cascode on the CS pair or a longer PMOS with its null restored, and a CG whose gain is set by
gm and RLcg, a cascoded CG with headroom at 1.7 V. Neither fits the present even-order null
without a new design of the null.

Chain noise at ss_hot_lowv
~~~~~~~~~~~~~~~~~~~~~~~~~~

The old stage's currents rose with ibias at ss_hot_lowv (72 uA, 1.45 times tt), which gave the
chain gain and lowered its noise there. The cell holds the CG current near its tt value, and the
chain's NF at ss_hot_lowv rose (noise bench, trim searched and held; gain bench's maximum gain):

=========================  =====  ============  ============  ==============
Design                     Trim   NF 27 C (dB)  NF 85 C (dB)  Gain (dB)
=========================  =====  ============  ============  ==============
old stage                  1                    6.48          16.6
9fce92a                    3      5.91          6.70          16.07
174143a                    2      6.19          7.04          15.75
3dde3d1                    2      6.24          7.09
6a33807                    2      6.27          7.12          15.68
CS servo on ibias          2      6.01          6.63          16.46
=========================  =====  ============  ============  ==============

The maximum gain at ff_cold_highv was 19.91 dB with 9fce92a, 20.02 dB with 174143a and 20.45 dB
with 6a33807 (19.82 dB before), so the chain's gain over the crossings spans 4.8 dB.

The last row is 6a33807 with the servo's reference taken from ibias (through the old ibias diode
and PMOS mirror, 110 um at L = 1 um in place of Mpz) rather than from the cell, so the CS current
follows the bias block's current as the old stage's did, run from a hand-edited netlist and not
committed. Its maximum gain at ff_cold_highv is 20.13 dB. In scratch runs of the block with the
bias block's ibias_input at each corner, it gives a stage gain of 17.56 to 19.26 dB, a stage NF
of 4.62 dB at ss_hot_lowv against 4.99 dB and a common part of -46.9 dBc or lower, but a balance
of -2.13 dB and +7.1 degrees at ss_hot_lowv (-0.19 to +0.79 dB elsewhere). The cell's reference
is kept, since the balance is this revision's target; the choice trades the balance at
ss_hot_lowv against 0.5 dB of the chain's NF there.

Off-state current at ff_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~

An operating point with en low at ff_hot gives 35.8 uA in the input stage with the PMOS at
L = 0.15 um, the old stage and the new one alike. The four 600 um PMOS devices leak from vdd into
in_n with their gates at vdd, and in_n settles near 0.29 V where the off NMOS device leaks as
much. At L = 0.16 um input_enable gives 9.8 uA at ff_hot and 7.1 uA at ff_hot_lowv, against 18 nA
at tt. An opening switch on the low-threshold cell mirror's sources did not change it.

Auxiliary bias replica loop
---------------------------

The sections from here to Tail DAC with the decoupling cell describe a bias block that was built in
commits 60adb6c to 8314444, on the package without the decoupling cell, and then taken out for the
reason given in that last section. The bias block is the one described under Trim DAC range.

A slow loop was studied that would set vaux from a scaled DC copy of the stage. Each copy has one
main device of 1.48 um per side on a 17.41/1 tail from the DMGTR's 16/1 diode, so it runs at the
main pair's current density, and two auxiliary fingers of 5 um per side with cascodes of 2 x 2.5 um.
One copy takes plus and minus 2 delta on its gates, a copy of twice the size plus and minus delta,
and the difference of their differential drain currents, I(2 delta) - 2 I(delta), is the
third-order term that the loop would integrate to zero by moving vaux. The copy was simulated at DC
with ideal gate levels, the drains held at the stage's drain level and the corner's bias from
bias_op, with delta = 40 mV per gate.

At tt the difference crosses zero at vaux = 0.647 V with a slope of 26 nA per mV of vaux, which is
the code 4 vaux of the first DAC, and its least value between the two zeros is only -0.46 uA. The
slope is far too small for the replica's own mismatch. With the kit's mismatch switched on (seeds 1
to 6 at tt, and the lower vcas_aux of the section below, which moves the zero to 0.662 V) four of
the six draws had no zero at all between 0.5 and 0.8 V, their least difference lying between -22.6
and +9.8 uA, and the other two put it at 0.596 and 0.607 V. A copy built of the DMGTR's own 5 um
main fingers would lower the offset by about the square root of the area but would draw about
0.8 mA, against the 17.6 mW power target. The zero also moves with delta (0.611 V at 60 mV, 0.574 V
at 80 mV) and does not exist at ff_hot or ff_hot_lowv at 40 mV, since fifth-order terms take over
there. The loop was not built, and no loop stability bench is needed.

Complementary tail DAC and trim range
-------------------------------------

With the package in the benches, the first DAC no longer brackets the chain's optimum at tt. The
trim_curve bench gave -7.89, -7.22, -6.63, -6.13, -5.75, -5.47 and -5.27 dBm at codes 1 to 7 and
-14.56 dBm at code 0 (commit 933ac53), and a scratch copy of that deck with every DAC source
scaled by k at code 7 gave -5.42, -4.99, -5.08 and -5.67 dBm at k = 1.3, 1.6, 2.0 and 2.5. The gain
rose with the auxiliary current, so more auxiliary current alone moved the gain and barely moved the
IIP3.

The complementary tail DAC trades main-pair tail current for auxiliary current at constant gain.
The same scratch deck, on the bias with the headroom changes below, gave at code 7 with the
auxiliary current k times that of the first DAC's code 7 and the tail at a fraction of 50 uA:

======================  ==========  ===========  ===========
Auxiliary k, tail       IIP3 (dBm)  Gain (dB)    Note
======================  ==========  ===========  ===========
1.0, 1.00               -7.49       17.51        first DAC's code 7
2.0, 0.40               -3.13       17.69
2.25, 0.30              0.01        17.79
2.5, 0.25               -1.44       18.12
2.75, 0.15              -5.74       18.12
3.0, 0.10               -7.17       18.38
======================  ==========  ===========  ===========

The gain here is the tone's output over its available EMF at the port and serves only to compare
the rows. Along this line the IIP3 peaks sharply, so the DAC is now centred there. The trim DAC has a
base of 32 units and 5 units per code (2.97 uA a unit into the eight replica fingers, 152 uA at code 4
at tt), and the auxiliary reference diode runs at twice its former density so that the DAC mirrors
stay no wider than before. The tail DAC first gave the tail's diode 3.75 uA plus 3.75 uA for every zero
bit, so 26 uA at code 1, 15 uA at code 4 and 3.75 uA at code 7 against 50 uA before (bias_op read
29.5, 16.9 and 4.3 uA at tt), and 30 uA at code 0, where the auxiliary pair is off. The scratch
deck then gave at tt -15.97 dBm at code 0 and -6.35, -5.19, -3.29, -0.55, -1.71, -5.29 and -8.34 dBm
at codes 1 to 7, an inner peak 5.8 dB above the nearer end code and 15.4 dB of improvement, with the
tone's gain between 17.06 and 17.64 dB over codes 1 to 7.

Bias headroom
-------------

MP_VCM, the source of the main-pair gate bias, had 15 mV of headroom at ss_hot_lowv because
vcm_main sat at 1.46 V on 1.7 V and a standard PMOS at the beta multiplier's overdrive needs about
0.22 V. It is now an LVT device fed from its own LVT diode at 0.26 uA/um (12.6 uA from a copy of
the beta unit), and R_VCM is 15.8 squares long instead of 19.6, which puts vcm_main at 1.23 V at tt and
1.37 V at ss_hot_lowv. The least headroom of every source then showed MP_CAS, the cascode
reference source, at 44 mV at ss_cold, because vcas_aux sat at 1.55 V on 1.7 V. The cascode
reference stack (MN_REP_CAS over MN_CAS_AUX) now has 48 fingers in each device at the same 23 uA,
which lowers vcas_aux by about 0.17 V at tt. That also lowers the auxiliary drains, so at a given vaux
the auxiliary pair draws less current (channel-length modulation at L = 0.15 um), which the DAC's
new centre takes up.

A standard-VT switch of 80/0.35 um, shared by MP_VCM and its diode so that the ratio holds, now
opens that mirror with en low. Without it the LVT source leaked 0.40 uA from vdd into the grounded
vcm_main at ff_hot, and bias_op read 673 nA of supply current with en low there. With it bias_op
reads 298 nA at ff_hot, 276 nA at ff_hot_lowv and 1.4 nA at tt, most of it in the LVT trim DAC
sources, which are wider than before.

bias_op, with the package, at commit 8314444, gives the least headroom of every source, the tail
taken at trim code 4 and at code 0 and the DAC sources at the codes where they are on:

==============  ===============  ============  =============
Case            Least headroom   Device        MP_VCM (mV)
==============  ===============  ============  =============
tt              0.282 V          tail, code 0  448
ss_cold         0.191 V          MP_CAS        467
ff_hot          0.366 V          tail, code 0  414
ss_hot_lowv     0.182 V          MP_VCM        182
ff_cold_highv   0.262 V          tail, code 0  716
ff_hot_lowv     0.311 V          tail, code 0  362
tt_cold_lowv    0.218 V          MP_AUX_FEED   475
==============  ===============  ============  =============

The iip3 bench on commit 2f18e0b, with the trim searched at 1.8 V and 27 C and held:

==============  ======  ============================================  ==========  ============
Case            Code    Search, codes 2, 4, 5, 6, 7 (dBm)             IIP3 (dBm)  Improvement
==============  ======  ============================================  ==========  ============
tt              5       -4.90, -3.08, -1.76, -2.72, -5.80             -1.76       14.32 dB
ss_hot_lowv     7       -2.04, -3.07, -2.80, -1.42, +1.46             +3.21       16.47 dB
ff_cold_highv   7       -11.08, -9.53, -8.05, -5.04, -3.20            -7.75       12.12 dB
ff_hot_lowv     7       -11.08, -9.53, -8.05, -5.04, -3.20            -3.61       12.14 dB
==============  ======  ============================================  ==========  ============

Every IIP3 and improvement row is met in these four cases, and the IIP3 at ff_cold_highv rises from
-12.16 to -7.75 dBm. The search still ends on code 7 at the three crossings, so the range does not
yet bracket the optimum there. With ff devices and resistors high the IIP3 still rises by 1.8 dB from
code 6 to 7, while at code 7 the tail DAC is already down to its base of 3.75 uA, so the line of
constant gain cannot be followed further by the tail. The auxiliary reference and the tail both come
from the beta multiplier, whose current falls as the resistors rise, and the optimum at ff with
resistors high asks for a larger share of auxiliary current than at tt. A reference whose ratio of
auxiliary to tail current grows with the resistors (for example the auxiliary reference from the
VGS/R branch alone, against a tail that follows the beta multiplier) is the next step and was not run.

The gain bench on commit 2f18e0b gave a gain at code 0 of 19.17 to 19.83 dB over trim codes 1 to 7 at
tt, a span of 0.66 dB, rising with the code up to code 6, and 20.98 to 21.21 dB at ff_cold_highv
(0.23 dB). The tail DAC's step is now 4.5 uA (base 3.75 uA, 31.5 uA at code 1 and 35.25 uA at code
0), and the gain bench on commit f454a81 gives 19.47 to 19.93 dB at tt (span 0.46 dB) and 20.98 to
21.39 dB at ff_cold_highv (span 0.41 dB).

The larger tail step moved the peak at tt from code 5 to code 6 (iip3 bench on commit f454a81: -5.36,
-3.96, -2.45, -2.25 and -5.80 dBm at codes 2, 4, 5, 6 and 7, code 6 held, 13.42 dB of improvement), and
ff_cold_highv still chose code 7 (-7.74 dBm, 11.94 dB). A trim DAC base of 42 units in place of 32,
which moves every code one step and a half higher in auxiliary current, was tried to bring the
crossings inside the range. It left tt on code 6 with a flatter curve (-5.83, -5.16, -4.23, -2.82 and
-4.19 dBm, -2.82 dBm held, 12.86 dB) and made ff_cold_highv worse (code 7, -9.01 dBm, 10.67 dB), so the
base stays at 32 units. Moving the optimum at the crossings into the range needs the ratio of
auxiliary to tail current to follow the process and the resistors, not a wider or higher DAC.

On commit 8314444 the iip3 bench gives:

==============  ======  ============================================  ==========  ============
Case            Code    Search, codes 2, 4, 5, 6, 7 (dBm)             IIP3 (dBm)  Improvement
==============  ======  ============================================  ==========  ============
tt              6       -5.38, -3.95, -2.42, -2.23, -5.81             -2.23       13.45 dB
ss_hot_lowv     7       -2.24, -3.61, -3.45, -2.10, +1.50             +3.11       15.80 dB
ff_cold_highv   7       -11.35, -9.98, -8.61, -5.76, -3.20            -7.73       11.96 dB
ff_hot_lowv     7       -11.35, -9.98, -8.61, -5.76, -3.20            -3.64       11.76 dB
==============  ======  ============================================  ==========  ============

The DMGTR block alone with ideal bias at the new tt values of code 4 (dmgtr_iip3, 18.9 uA into the
tail's diode, vaux 0.703 V, vcas_aux 1.177 V) improves its IIP3 by 10.23 dB, against 15.23 dB at the
first DAC's code 4, since the DAC is now centred on the chain's optimum and not on the block's. The
start-up bench gives 0.90 us at tt. The power bench gives 17.27 mW in test mode and 16.37 mW in
normal mode at trim code 7, and 17.20 and 16.30 mW at code 1, against 17.76 and 16.85 mW before, so
trim code 7 still bounds the power and the test-mode power is under the 17.6 mW target.

The trim_curve bench on commit 8314444 gives -15.65 dBm at code 0 and -5.52, -5.16, -4.63, -3.75,
-2.40, -2.75 and -6.10 dBm at codes 1 to 7 at tt, an inner peak on code 5 3.12 dB above the nearer
end code and 13.25 dB of improvement. The gain bench on the same commit gives 19.47 to 19.93 dB over
trim codes 1 to 7 at tt (span 0.46 dB) and 20.98 to 21.39 dB at ff_cold_highv (span 0.41 dB).

Tail DAC with the decoupling cell
---------------------------------

The bias block above and the decoupling cell were first run together in the clean-clone CI run of
commit fdca499, and signoff/ingavar.toml failed its NF row at ff_hot with 6.15 dB against 6 dB
(6.28 dB at ff_hot_lowv). The noise bench's search chose trim code 7 at ff_hot, where the tail DAC
leaves the DMGTR tail's diode 3.75 uA and the main pair about 0.1 mA, and F - 1 at 85 C rose to 0.84
from the DMGTR stage and 0.65 from the buffer, against 0.59 and 0.39 at tt. The decoupling cell had
also moved the chain's optimum. The same run's searches gave 1.06, 2.05, -0.07, -2.61 and -6.94 dBm
at codes 1, 2, 3, 4 and 6 at tt, so the search chose code 2 where the runs without the cell chose
code 6, and code 1 at ss_cold, against -8.44, -7.65, -6.61, -4.26 and -3.11 dBm at codes 2, 4, 5, 6
and 7 at ff_hot. The spread of the optimum between the process corners grew, which is the tracking
fault of the auxiliary bias itself. In that run the IIP3 row at the crossings was met.

The bias block was set back to the earlier DAC and vcm_main source (commit b761af6), so the tail
DAC, the re-centred trim DAC and the headroom changes are out of the design. A tail DAC needs a
floor that keeps the main pair's noise at ff_hot, and the trim DAC must be centred with the
decoupling cell in place, once the auxiliary bias follows the process.

Auxiliary reference loop stability
----------------------------------

The VGS/R branch of the auxiliary reference is a feedback loop. MN_AUX_VGS senses aux_vgs and drives
aux_gate_drive, and MN_AUX_FOLLOW returns that node onto aux_vgs as a follower into R_AUX. Only device
capacitance sat on aux_gate_drive, so the loop's first two poles lay close together and it crossed
unity at 75 to 118 MHz with 29 to 34 degrees of phase margin.

C_AUX_COMP, a 16 um by 16 um MIM capacitor (0.52 pF at tt) from aux_gate_drive to vss, now sets the
dominant pole. An ideal capacitor swept in a scratch copy of the loop bench gave:

============  ==============================  ==============================
Capacitor     tt                              ff_cold_highv
============  ==============================  ==============================
none          32.4 degrees at 101.1 MHz       29.2 degrees at 108.2 MHz
0.25 pF       80.0 degrees at 18.7 MHz        79.9 degrees at 19.1 MHz
0.5 pF        85.0 degrees at 10.1 MHz        84.9 degrees at 10.3 MHz
1 pF          87.8 degrees at 5.3 MHz         87.7 degrees at 5.4 MHz
2 pF          89.2 degrees at 2.7 MHz         89.1 degrees at 2.7 MHz
============  ==============================  ==============================

Doubling 0.5 pF to 1 pF adds less than 3 degrees, while the charge that MP_AUX_FEED (1.4 to 2.5 uA
over the corners) must put on the node at enable grows in proportion, so 0.5 pF was taken.

The stability bench, benches/blocks/bias_loop.sp, feeds the block through the package at trim
code 4 as bias_op does, and places Tian's probe at the gate of MN_AUX_VGS. The cell's own device is
scaled to 1e-9 of itself and a copy in the bench, its gate behind the probe, carries its current, so
the loop stays closed at DC and the operating point is the cell's (4.006 uA of VGS/R current at tt in
both benches). The bias_loop_phase_margin row holds the margin to 45 degrees at every corner and
crossing. bias_loop on commits 9d8f90f and 03e068e gives:

==============  ====================  ====================
Case            Before                With C_AUX_COMP
==============  ====================  ====================
tt              32.4 deg, 101.1 MHz   85.2 deg, 9.7 MHz
ss_cold         31.6 deg, 103.3 MHz   86.3 deg, 8.3 MHz
ff_hot          32.9 deg, 103.5 MHz   83.7 deg, 12.1 MHz
ss_hot_lowv     34.4 deg, 100.7 MHz   84.4 deg, 11.5 MHz
ff_cold_highv   29.2 deg, 108.2 MHz   85.8 deg, 8.9 MHz
ff_hot_lowv     34.3 deg, 74.6 MHz    85.5 deg, 6.8 MHz
tt_cold_lowv    30.1 deg, 118.0 MHz   85.5 deg, 10.7 MHz
==============  ====================  ====================

On the circuit of commit 03e068e, which also holds the headroom changes below, the startup bench
gives 1.003 us at tt, 0.782 us at ss_hot_lowv and 1.298 us at ff_cold_highv, against 0.943, 0.755
and 1.179 us on commit 9d8f90f, and bias_startup at tt gives 0.797 us against 0.739 us, vaux being
the last output to settle after enable.

Bias source headroom at the corners
-----------------------------------

MP_VCM, the vcm_main source, mirrored the beta multiplier's PMOS diode at its density of 1.05 uA/um,
where a standard PMOS needs about 0.22 V of saturation voltage at ss and 85 C. With vcm_main at
1.46 V on 1.7 V it kept 15 mV of headroom at ss_hot_lowv. MP_CAS, the vcas_aux source, kept 44 mV at
ss_cold, because the cascode replica stack (MN_REP_CAS over MN_CAS_AUX, four fingers each at 23 uA)
put vcas_aux at 1.55 V on 1.7 V.

MP_VCM now mirrors a diode of its own, MP_VCM_DIODE (eight 6 um fingers at L = 1 um), fed with a copy
of the beta unit current (MN_VCM_FEED, 12.6 uA), so both run at 0.26 uA/um and MP_VCM needs about
0.10 V at tt. MP_VCM is 344.64 um wide in 64 fingers, 7.18 times its diode as before. Both are
standard VT. The low-threshold pair of the earlier design leaked 0.40 uA into vcm_main at ff_hot with
en low and needed a series switch, while the standard pair at the lower density gives the margin
alone. MP_OFF_VCM_GATE ties the mirror's gate to vdd with en low, and bias_op reads 238 nA of supply
current with en low at ff_hot before and after. R_VCM is 16 squares long instead of 19.6. With
both changes vcm_main falls by 0.06 to 0.08 V, and the DMGTR tail's margin with it.

The cascode replica stack now has 24 fingers in each device at the same 23 uA, a sixth of the
auxiliary density, which lowers vcas_aux by 0.13 to 0.20 V. The auxiliary drains follow vcas_aux, and
at L = 0.15 um the auxiliary current at a given vaux falls with them. Scratch runs of bias_op, with
signoff's .spiceinit, on netlists differing only in the stack's finger count gave:

=======  ==========================  ===================================
Fingers  MP_CAS at ss_cold (mV)      Auxiliary device at tt, code 4 (uA)
=======  ==========================  ===================================
4        43.9                        346.3
8        98.1                        326.0
12       128.9                       314.8
16       150.2                       307.0
24       179.5                       296.3
32       199.8                       288.9
48       227.8                       278.6
=======  ==========================  ===================================

24 fingers is the fewest with 30 mV over the limit at ss_cold.

bias_op now prints the headroom of every bias source and of its copy of the DMGTR tail, and their
least as headroom_min_mv in mV, taken over the sources at trim code 4 and the trim sources at codes 4
and 7. The bias_headroom row holds it to 150 mV at every corner and crossing. It also carries one
auxiliary device of the DMGTR and its cascode at DC, with the mid node held at vdd less 0.114 V, and
prints that device's current at every trim code. bias_op on commits 9d8f90f and 03e068e gives:

==============  =======================  =======================  ===========  ===========  ===========
Case            Least before (mV)        Least after (mV)         MP_VCM (mV)  MP_CAS (mV)  Tail (mV)
==============  =======================  =======================  ===========  ===========  ===========
tt              243.6, MP_CAS            241.6, tail              474.5        411.4        241.6
ss_cold         43.9, MP_CAS             179.5, MP_CAS            458.9        179.5        191.3
ff_hot          305.8, MP_VCM            298.9, tail              477.6        614.8        298.9
ss_hot_lowv     15.0, MP_VCM             188.9, MP_VCM            188.9        282.9        258.4
ff_cold_highv   267.1, tail              217.8, tail              758.9        530.9        217.8
ff_hot_lowv     267.0, MP_VCM            253.9, tail              415.3        487.9        253.9
tt_cold_lowv    95.8, MP_CAS             196.6, tail              485.8        231.1        196.6
==============  =======================  =======================  ===========  ===========  ===========

The chain's own tail, read by the margins bench on the schematic at code 0, keeps 0.240 V at tt,
0.191 V at ss_cold and 0.196 V at tt_cold_lowv, against 0.305, 0.252 and 0.257 V before.

At tt the bias point moves as below (bias_op, trim code 4 unless stated):

==================================  ============  ============
Quantity                            9d8f90f       03e068e
==================================  ============  ============
vaux                                0.646 V       0.646 V
vcas_aux                            1.406 V       1.238 V
vcm_main                            1.302 V       1.226 V
DMGTR tail                          1.479 mA      1.468 mA
auxiliary drain                     0.649 V       0.510 V
auxiliary device, code 1            235.3 uA      200.9 uA
auxiliary device, code 4            346.3 uA      296.3 uA
auxiliary device, code 7            454.3 uA      389.5 uA
bias block supply current           406.0 uA      420.5 uA
==================================  ============  ============

The trim DAC is unchanged, so every code now gives about 0.855 of its former auxiliary current at tt
(0.78 at ff_hot_lowv, 0.90 at ss_cold), and code 5 at tt (327.7 uA) sits near the former code 4. The
chain's gain, IIP3 and noise and the trim search were not rerun on this circuit. The power bench at
tt gives 17.43 mW against 17.66 mW on commit 9d8f90f. The trim line of the section below is centred
on these lower auxiliary drains.

Trim line of auxiliary and tail current
---------------------------------------

The trim code now sets the auxiliary current and the DMGTR tail together, along a line from much
tail and little auxiliary current at code 1 to little tail and much auxiliary current at code 7. At
a fixed process the former reference already followed temperature and supply, but across the process
and resistor corners the IIP3 optimum spread 3.6 to 1 in auxiliary current, and at ff it appeared
only with the tail lowered, since the main pair there is near weak inversion.

Design
~~~~~~

The trim DAC keeps its structure of LVT mirror units off aux_ref into the replica, with a base of
94 um and bits of 68, 136 and 272 um, so the replica current rises by equal steps from code 1 to
code 7. The tail source MP_OUT_DMGTR is replaced by a tail DAC of PMOS mirror units off vbp in
2.4 um fingers, each on the DMGTR tail's diode through a switch of its own:

============================  ========  =========================================
Source                        Fingers   On
============================  ========  =========================================
MP_TAIL_BASE                  5         always
MP_TAIL_DAC_0, _1, _2         2, 4, 8   while trim bit 0, 1 or 2 is low
MP_TAIL_STEP                  3         at every code but 7
============================  ========  =========================================

The step's three switches in parallel, one gated by each trim bit, keep it on unless all three bits
are high, so the tail falls to its floor at code 7 alone, where the ff corners find their null. A
switch gated by trim_zero in series with bit 2's source turns it off at code 0, so code 0 turns the
auxiliary pair off with the tail of code 4. The narrow fingers carry 1.22 times their width's share
of the 6 um fingers of the beta multiplier's diode, which the finger counts take in.

bias_op at tt on commit e09bbd1, with the auxiliary device being the bench's DC copy of one DMGTR
auxiliary device, and the ratios taken against the tail of 1.468 mA and the auxiliary device's
346.3 uA at code 4 of commit 9d8f90f:

====  ===============  ===========  ==============  ===========
Code  Auxiliary (uA)   Ratio        Tail (mA)       Ratio
====  ===============  ===========  ==============  ===========
0     0                0            1.261           0.86
1     182.8            0.53         1.784           1.22
2     251.1            0.73         1.608           1.10
3     318.1            0.92         1.431           0.97
4     382.7            1.11         1.260           0.86
5     447.7            1.29         1.082           0.74
6     511.7            1.48         0.905           0.62
7     575.4            1.66         0.457           0.31
====  ===============  ===========  ==============  ===========

At code 1 the tail carries 1.4 times its code 4 current, so bias_op also takes the tail and its
sources there into the least headroom. The tail at code 1 then has the least of every source at
ss_cold (165.1 mV) and tt_cold_lowv (170.5 mV), against 179.5 mV for MP_CAS at ss_cold (make crossings
on commit 71612ca).

The power bench at tt on the same circuit gives 17.31 mW at code 1, 17.25 at code 2, 17.13 at code 4,
16.98 at code 6 and 16.41 mW at code 7, so it now runs at code 1, where the tail is highest.

The search holds the best code tried, or the code above it where that gives up at most 3 dB of
IIP3. Parts that peak at the bottom of the line (ss with resistors low) need the gain and noise
figure of one step more auxiliary current more than their IIP3 margin. The datasheet gives it as the
tester's procedure.

Lines tried
~~~~~~~~~~~

The first line was set from the ratios of the reviewed optimum, auxiliary current 0.5 to 1.5 and
tail 1.3 to 0.45, with the tail's fingers counted as if they carried their width's share. They
carried 1.22 times it, so the tail ran from 1.57 at code 1 to 0.56 at code 7. On a working copy of
that line, before the buffer and CS changes below, trim_curve gave an IIP3 still rising at code 7 at
tt (+0.03 dBm, -0.18 dBm at code 6) and -10.10 dBm at code 7 at ff_cold_highv. With code 0 at the
tail's maximum of 1.4 of the former, the improvement over code 0 at ss_hot_lowv was only 5.07 dB
(-2.85 against -7.92 dBm), which is why code 0 now takes the tail of code 4. The noise bench gave
6.34 dB at ss_hot_lowv on code 1, 6.02 dB at ff_hot_lowv and 5.94 dB at ff_hot. On commit a3eb670
(buffer and CS device changed) the iip3 bench gave +0.29 dBm at tt, -10.39 dBm at ff_cold_highv and
-3.46 dBm at ss_hot_lowv, and NF there read 5.88 dB, but the power bench then read 18.69 mW at code 1
on the bias block's lower vcas_aux, against the 18 mW limit.

The line cut to the power row (commit f95253e: tail 1.22 to 0.50, auxiliary 0.53 to 1.44) met IIP3
everywhere run but missed the improvement at ff_hot_lowv and held ff_hot on the edge:

==============  ======  ===========  ===========  ==========
Case            Code    IIP3 (dBm)   Improvement  NF (dB)
==============  ======  ===========  ===========  ==========
tt              7       +1.21        16.23 dB
ff_hot          6       -6.11        6.02 dB
ss_hot_lowv     1       +1.21        13.12 dB     6.04
ff_cold_highv   7       -11.76       7.58 dB
ff_hot_lowv     7       -9.51        5.29 dB
==============  ======  ===========  ===========  ==========

Code 7 was then scaled in a scratch copy of that circuit, the DAC by ka and the tail by kt at
constant finger count (so the scaled tail fingers were narrower and carried somewhat more than kt):

===========  ======================  ======================  =====================
ka, kt       ff_cold_highv (dBm)     ff_hot_lowv (dBm)       ff_hot_lowv NF (dB)
===========  ======================  ======================  =====================
1.0, 1.0     -11.76                  -9.51                   5.79
1.0, 0.8     -10.81                  -9.14                   5.89
1.0, 0.6     -9.45                   -8.56                   6.00
1.3, 1.0     -12.42                  -9.08
1.3, 0.8     -11.69                  -8.68                   5.66
1.3, 0.6     -10.75                  -8.06                   5.75
0.8, 0.8     -10.28                  -9.61
0.8, 0.6     -8.50                   -9.07
===========  ======================  ======================  =====================

A lower tail gives ff_cold_highv its null, and more auxiliary current at ff_hot_lowv both raises its
improvement and lowers its NF, so code 7 went to about 1.3 times the auxiliary current and 0.6 times
the tail of that line, and the codes below were spread evenly to code 1, whose tail the power row
bounds. On that line without the step-up rule (commit 1036556) tt held code 6 with an inner peak, and
ss_hot_lowv held code 1 with NF 6.05 dB (6.05, 5.92 and 5.82 dB at codes 1, 2 and 3 in scratch runs of
the noise deck), which the step-up rule answers.

A floor of six fingers in place of five (commit b62b290) lowered NF at ff_hot_lowv from 5.94 to
5.83 dB but moved the tt search to code 7 (-2.10 dBm at code 6 and -3.15 dBm at code 7) and the ff_hot
search to code 4, where the improvement fell to 6.28 dB, so the floor stays at five.

Noise
~~~~~

The lower tail at the top of the line costs the DMGTR stage gain, and the buffer's and the DMGTR's
noise then weigh more. The followers of the buffer are now 192 um (48 fingers of 4 um) in place of
64 um, so their gm is higher at a given current, and the buffer's bias is 3.5 units in place of 4, 0.79
mA a follower, which pays for part of the tail at code 1. The CS NMOS device of the input stage is
160 um in 32 fingers in place of 80 um at the same current. Scratch runs of the noise deck at 85 C on
a working copy of the first line gave:

=========================================  ===============  ===============
Change                                     ss_hot_lowv      ff_hot_lowv
                                           code 1           code 7
=========================================  ===============  ===============
none                                       6.34 dB          6.02 dB
followers 192 um                           6.12 dB          5.78 dB
followers 320 um                           6.07 dB          5.74 dB
followers 192 um and CS NMOS 160 um        5.88 dB
=========================================  ===============  ===============

A CS NMOS of 240 um gave a further 0.05 dB at ss_hot_lowv and 0.09 dB at ff_hot_lowv on commit
efcb9de but was not taken, because the wider device already moves the input stage's balance and its
870 MHz second-order products. With the 160 um device, before the supply-path change of the input
stage, input_ac gave a balance of -0.34 dB at tt, +0.69 dB at ff_hot, +0.79 dB at ff_cold_highv and
-0.57 dB at ss_hot_lowv (against +0.49, +1.54, +1.65 and +0.27 dB), and input_even gave a common
part at 870 MHz of -44.8 dBc at tt and -44.6 dBc at ss_hot_lowv, against the -46 dBc budget.

Results
~~~~~~~

The iip3 and noise benches on commit efcb9de, whose circuit is that of commit e09bbd1, with the core
extracted and no mismatch:

==============  ======  ===========  ===========  ==========  ==========
Case            Code    IIP3 (dBm)   Improvement  NF (dB)     NF 85 C
==============  ======  ===========  ===========  ==========  ==========
tt              6       -1.06        14.71 dB     4.76        5.31
ss_cold         6       -5.56        11.76 dB     4.51        5.59
ff_hot          7       -6.08        6.97 dB      5.67        5.67
ss_hot_lowv     2       -2.18        10.71 dB     5.92        5.92
ff_cold_highv   7       -8.76        10.99 dB     3.78        5.53
ff_hot_lowv     7       -7.24        8.23 dB      5.94        5.94
tt_cold_lowv    6       -6.55        10.31 dB     4.41        5.52
==============  ======  ===========  ===========  ==========  ==========

Every IIP3, improvement and NF row of the specification is met at every corner and crossing, with
0.06 dB of NF margin at ff_hot_lowv and 0.08 dB at ss_hot_lowv. trim_curve at tt on the same commit
gives -7.92 dBm at code 1, -0.65 dBm at code 6 and -5.86 dBm at code 7, an inner peak 5.21 dB above
the nearer end code, with a tone gain of 18.03 to 19.38 dB over codes 1 to 7. The ff cases hold code 7
and ss_hot_lowv code 2, the improvement at ff_hot and ff_hot_lowv stays under 10 dB, and NF at 85 C
is over 5.5 dB at five cases, so those targets stay open.

NF at ff_hot_lowv_rclow
-----------------------

Fast devices at 1.7 V and 85 C with resistors and capacitors low read 6.02 dB at code 0 with the held
trim code 7, against the 6 dB row (noise bench at that crossing on commit 1757895 with the crossings' limits copied in). Code 7 halves the
DMGTR tail so that fast parts find their IIP3 null, and the gain from the source to the outputs falls
by about 1.1 dB against code 6. The DMGTR stage's and the buffer's noise then weigh more, F - 1 of 0.87
and 0.47 against 0.78 and 0.36 at code 6, while the input stage's 1.66 does not move. Low passives give
the smallest loads and so the least gain. The crossing ff_hot_lowv, with high passives, read 5.87 dB.

The bias block now gives the buffer one PMOS unit more at code 7 alone. MP_BUFFER_STEP, two 6 um
fingers off vbp, feeds ibias_buffer through three 8 um switches in series on trim_bar0 to trim_bar2.
Each follower then carries 1.01 mA in place of 0.79 mA at tt, about the tail current that code 7 gives
up, and the power bench at tt reads 17.22 mW at code 7 against 17.31 mW at code 1, where it runs. With
2 um switches the step kept only 143.6 mV of headroom at ss_hot_lowv, under the 150 mV row.

Scratch copies of commit 1757895, noise bench at ff_hot_lowv_rclow with code 7 held:

============================================  ========  =============================================
Design                                        NF (dB)   Cost
============================================  ========  =============================================
none                                          6.02
step of one unit (this design)                5.95
step of 1.5 units                             5.93      17.64 mW at code 7 at tt, more than code 1
step, followers 240 um                        5.92      about 30 fF more on each mid node
step, followers 384 um                        5.87      about 120 fF more on each mid node
step, R5 and R6 1.5 times longer              5.91      IIP3 at tt, code 6, -1.60 against -1.07 dBm
step, R5 and R6 twice as long                 5.89      IIP3 at tt, code 6, -1.94 dBm
R5 and R6 twice as long, no step              5.95
followers 384 um, no step                     5.94      about 120 fF more on each mid node
============================================  ========  =============================================

An AC run of the buffer alone at tt, with 1 pF on each output, gives an input capacitance of 122 fF
for the 192 um followers and 242 fF for 384 um ones, while dmgtr_mid_cap stands in 58 fF of MIM and
20 fF of wire for the follower gates, so the mid-node row reads about 64 fF under the node that the
chain sees. Wider followers would add to that and were not taken. Longer auxiliary gate resistors load
in_p less, but lower the gate network's corner and let more of the 10 MHz product reach the auxiliary
gates.

The step also makes the followers more linear where the gain is highest. At ff_cold_highv the iip3
bench gives -3.99 dBm at code 7 against -9.49 dBm before, and the improvement at ff_hot and
ff_hot_lowv rises from 7.04 and 8.03 dB to 7.42 and 8.90 dB (clean-clone CI runs of commits 9daadfa
and 74f6eb3). At tt code 7 loses IIP3 instead, -5.31 to -7.11 dBm with the core extracted with
capacitance only and -4.85 to -6.99 dBm with it as its schematic (iip3 at tt with code 7 held and the
search on the schematic view, commits 1757895 and 74f6eb3). The followers' third-order term, which
the step shrinks, seems to have offset part of the stage's there, but no run separated the two. In the chain runs the codes that the search holds do not change
at any corner or crossing. On the schematic the search at tt held code 7 before and holds code 6 now,
since code 7 then fell 3.67 dB below code 6, past the 3 dB step-up. NF at ff_hot_lowv_rclow with the
core's wiring resistance is 6.22 dB (make crossing_noise on commit 74f6eb3).
