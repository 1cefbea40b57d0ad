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
