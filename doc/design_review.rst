Design review
=============

The plan was reviewed before design work began, and again after a second reading of the plan and
the specification. Each finding below is a failing case that could be shown from the plan's own
numbers. The table gives its severity, the fix taken into the design, the bench or run that covers
it, and what that run gave. Runs marked tt are at 1.8 V and 27 C on typical devices. Rows DR1 to
DR9 and R2 were run on the schematic before the DMGTR core was drawn. Rows DR10 to DR17 come from
block benches and from chain runs with the drawn core extracted. Rows DR19 to DR28 come from a third review
of the built circuit and its drawn core, DR19 to DR23 of the circuit and DR24 to DR28 of the core's
wiring, which the core's redraw fixes. Rows DR29 to DR33 come from a fourth review that
measured where the trim must move the bias. Each block's shortest bench at every corner and
crossing is recorded in doc/crossings.txt. Runs at the locked corners and at
the crossings are in the sign-off report.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 27 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - DR1
     - A 1.0 mA tail at 0.18 V overdrive gives the DMGTR stage about -0.5 dB, and the chain about 12 dB
       at code 0, under the 15 dB limit.
     - high
     - Tail of 1.5 mA, main pair of 8 fingers of 5 um by 0.15 um per side, res_high_po loads of 108 ohm,
       input stage raised to about +19 dB.
     - gain bench at every corner. The chain gives 19.5 dB at code 0 at tt and 19.2 dB at ss_cold. The DMGTR block bench
       (dmgtr_gain) gives gm of 9.2 mS per side, an effective load of 103 ohm per side, 0.97 pF on each
       mid node and +3.0 dB of stage gain.
   * - DR2
     - An NMOS sink at rf_in adds uncancelled noise, and NF reaches 5.8 to 6.7 dB at tt.
     - high
     - The CG source returns through res_high_po, rf_in sits at 0.40 V, the CG gate comes from a
       replica. The noise bench holds its 50 ohm source at 290 K.
     - noise bench at every corner. The input block bench (input_noise, make blocks on commit
       4a10ef4) gives 3.79 dB for the stage alone, with F - 1 of 0.36 from the CG device, 0.27 from
       the NMOS CS device, 0.18 from the four PMOS CS devices, 0.25 from the CG load and 0.24 from
       the rf_in sinks. In the clean-clone CI run of commit 0c712e7 the chain NF with the core extracted is 5.08 dB at tt,
       5.68 dB at ff_hot and 6.48 dB at ss_hot_lowv, which is on the pending list.
   * - DR3
     - With the trim held, the auxiliary pair's cancellation drifts over temperature and DIBL, and the
       improvement falls to about 5 dB at the outer corners.
     - high
     - Auxiliary pair cascoded from the replica's cascode. Auxiliary reference that sums the beta
       multiplier's current and a VGS/R current, in the ratio that the DMGTR block needs (see the design notes).
     - iip3 bench at every corner with the trim searched at 1.8 V and 27 C and then held. The replica
       current at trim code 4 is 0.924, 1.000 and 1.049 times its 27 C value at -40, 27 and 85 C
       (bias_temp). In the clean-clone CI run of commit 0c712e7 the held-trim IIP3 at the crossings spans -12.16 dBm (ff_cold_highv, on the
       pending list) to +0.40 dBm (ss_hot_lowv).
   * - DR4
     - A tail-fed detector gives about 2 per volt, under the 10.8 per volt that the smallest step needs.
     - high
     - Square-law pair in weak inversion, AC-coupled from the outputs, a matched no-signal pair
       subtracted through mirrors, 3.3 kohm with 8.4 pF of MIM and the 2 pF pin.
     - testmode bench at every corner. The detector block bench (detector_gain) gives 18.8 per volt
       and 0.41 V of quiescent det at tt. The chain gives a smallest step between codes 0 and 6 of
       5.95 mV at tt, 5.74 mV at ss_cold and 5.10 mV at ff_hot.
   * - DR5
     - det starts from vss when test rises, and code 0 is read before it has settled.
     - high
     - Test entry 5 us after en and the first strobe 1 us after test. Filter time constant about 34 ns.
     - testmode bench, run at exactly the minimum entry times with 2 pF and 1 Mohm on det. At tt det
       falls at every code from 0.535 V to 0.373 V, and the sequence has no fault at any corner.
   * - DR6
     - A switch that is most of its segment moves step 1 to 3.1 or 1.2 dB at the crossings, and off
       switches shrink the first step at ss_cold.
     - high
     - Segments found from the AC gain at 433.92 MHz with the whole ladder in place. Every switch is
       18.6 % of its segment at tt, with width in proportion to conductance.
     - gain bench at every corner. The steps lie between 1.97 and 2.01 dB at the three corners. The DMGTR block
       bench puts the switch share at 26.8 % of the resistor halves at ss, 1.7 V, -40 C, so the rule
       holds at tt only. In the clean-clone CI run of commit 0c712e7 the steps at the crossings lie between 1.77 and 2.02 dB.
   * - DR7
     - At ss, 85 C, 1.7 V with resistors low, a sink sized for 0.2 V at tt loses its margin.
     - medium
     - Every sink and tail at most 0.15 V of saturation voltage at tt.
     - margins bench. At tt the DMGTR tail has 0.147 V of saturation voltage and 0.31 V of margin, and
       the buffer sinks 0.141 V and 0.63 V. Block benches at that crossing give 0.32 V on the tail and
       0.36 V as the smallest margin in the input stage. The margins bench at the crossings (make
       crossings on commit 7b104ab) gives at least 0.257 V on the DMGTR tail and 0.258 V on the buffer
       sinks.
   * - DR8
     - With en low the follower outputs float up to about 1.1 V.
     - medium
     - PMOS headers on the follower drains and NMOS pull-downs on the outputs.
     - function_long at tt counts an off-state supply current over 1 uA or an output over 0.1 V as a
       fault. The current-reuse input stage first gave 18.19 uA there, and with its CS gate given its
       own off switch its record in the clean-clone CI run of commit 0c712e7 gives 0.54 uA and no fault.
   * - DR9
     - The first CI budget was about 140 CPU minutes.
     - medium
     - Coarse-to-fine trim search of five runs, 200 ns two-tone runs with a 15 ps step, short benches
       for the planted faults, and the logic co-simulated in every long transient.
     - CI prints each bench's analysis time and the wall time. The figures of each run are in the
       README.
   * - R2
     - A 150 uA auxiliary pair near threshold can't cancel the main pair's g3. Over 80 % of it remains.
     - high
     - Auxiliary pair of 54 fingers of 5 um by 0.15 um per device at 325 uA each, with the 0.5 um
       minimum length dropped because its gate capacitance would load the 200 ohm input nodes.
     - DMGTR block benches: with the auxiliary pair off the stage's differential g3 is -0.065 A/V^3,
       with it on -0.0052 A/V^3 (dmgtr_poly), and the two-tone IIP3 of the stage rises by 17.4 dB
       (dmgtr_iip3). The project's row aux_cancellation holds the block to 6 dB at tt, and the locked
       dmgtr row holds the chain to 6 dB at every corner.
   * - DR10
     - The input stage puts second-order products of -23 dBc (CS drain) and -35 dBc (CG drain) in
       phase on its outputs. Their common part, -27 dBc, mixes in the tailless auxiliary pair, and the
       chain keeps 5.0 to 8.1 dB of DMGTR improvement.
     - high
     - The CS side is an NMOS device (80 um) and four PMOS devices (2400 um) in current reuse, both
       gates AC-coupled from rf_in and both drains on in_n, sized so that in_n's product cancels the
       common part of both outputs. The CG device was narrowed from 120 um to 50 um, which lowers its
       g2 over gm from 5.7 to 1.9 per volt. A drain loop through the NMOS gate holds in_n at 0.87 V,
       and its corner lies near 22 MHz so that it also holds in_n's product down at 10 MHz.
     - input_even, at -40, 27 and 85 C in each run: the common part is at most -49.0 dBc (ff_hot_lowv)
       over the three corners and four crossings, -51.6 dBc at tt, against the -46 dBc budget.
       dmgtr_injection shows that the 10 MHz common mode alone took the block from 17.4 to 8.4 dB, and
       that at -46 dBc it keeps 15.1 dB. input_loop gives a phase margin of 69.5 degrees at tt and at
       least 51.8 degrees over the corners and crossings, held by the row input_loop_phase_margin.
       In the clean-clone CI run of commit 0c712e7 the chain's improvement with the core extracted is 15.02 dB at tt, at least 11.36 dB over
       five mismatch samples and at least 6.64 dB (ff_hot_lowv) over the corners and crossings.
   * - DR11
     - Gain at code 0 spans 18.6 to 22.1 dB over corners and crossings, which spends the IIP3 margin
       at ff, -40 C, 1.9 V with resistors high and the NF margin at ss, 85 C, 1.7 V.
     - high
     - Not fixed. The input stage's currents come from the beta multiplier's res_high_po, but the CG
       gain follows the NMOS and the CS gain mostly the PMOS, so they part with process.
     - gain bench at every corner and crossing, the worst over trim codes 1 to 7. In the clean-clone CI run of commit 0c712e7 the gain at
       code 0 spans 16.26 dB (ff_hot_lowv) to 19.82 dB (ff_cold_highv), 3.56 dB against the 2 dB target,
       which is listed in signoff/pending.
   * - DR12
     - IIP3 over the trim codes has no peak, and the search ends on code 7 everywhere.
     - high
     - The DAC was re-centred on the DMGTR block's optimum with products at the -46 dBc budget, with a
       step of two units per code (11.6 % at code 4).
     - trim_curve and the iip3 bench. The block driven by the bias block peaks at code 4 on tt devices
       (3.8 dB over both ends) and at code 3 on ss devices, and still rises at code 7 on ff devices.
       In the clean-clone CI run of commit 0c712e7 the chain's search still ends on code 7 at every corner, sample and crossing but
       ss_hot_lowv, where it ends on code 1, because the chain's optimum moved up once the even-order
       products were cut. The miss is listed in signoff/pending.
   * - DR13
     - gain, noise and power ran at trim code 4 while the search chose code 7.
     - medium
     - The noise bench repeats the iip3 bench's search and measures with the chosen code. The gain
       bench sweeps codes 1 to 7 and prints the worst. The power bench runs at code 7.
     - noise, gain and power at every corner, and noise and gain at every crossing.
   * - DR14
     - NF at 85 C is 1.19 times the tt F - 1 even with no loss of gain, so a tt F - 1 of 2.55 gives
       over 6 dB hot.
     - high
     - The buffer sinks were degenerated and the followers widened, which took F - 1 of the buffer from
       0.57 to 0.26 at tt. The current-reuse pair of DR10 gives gm_n + gm_p from one current, and took
       the chain from 5.50 dB (a PMOS CS device alone) to 4.94 dB at tt on the schematic. The noise
       bench also measured 0.12 dB high, because ngspice 45 put the 50 ohm source at 317 K, and now
       replaces the source's own noise with its 290 K value.
     - noise bench at every corner and crossing, printing F - 1 by block and device at 27 and 85 C.
       The nf row is missed at ss_hot_lowv, which is listed in signoff/pending.
   * - DR15
     - Strong inversion for the CS device or a common-mode shunt at the auxiliary gates would break the
       power limit or cost 6 dB of gain.
     - high
     - Neither was used.
     - The ways that were tried, with their figures, are in the design notes under the input stage's
       even-order products and the input stage in current reuse.
   * - DR16
     - Source imbalance, main-to-auxiliary phase and bias-node decoupling cost 1.9, 1.5 and 1.7 dB of
       improvement with no budget.
     - medium
     - vaux got 37 pF and vcas_aux 7.4 pF with a cascode replica at four times the current. The
       input stage's loads were rebalanced at tt.
     - dmgtr_bias_decoupling: ideal 1 nF changes the improvement by -0.62 to +0.24 dB at tt, ss_cold
       and ff_hot, within 0.3 dB where it helps. The main-to-auxiliary phase is 0.04 degrees or less.
       input_ac gives +0.28 dB and -3.1 degrees at tt, but +1.5 dB and -12.2 degrees at ff_cold_highv,
       which is listed in signoff/pending.
   * - DR17
     - About four cores were busy in CI, so the plan's CPU minutes took twice the wall time planned.
     - medium
     - The configurations run side by side, and the gain bench sets its pins with alter rather than
       alterparam, which needs a reset that costs seconds with the extracted core.
     - CI prints each bench's analysis time and its wall time, given in the README. With the core
       extracted finger by finger the iip3 and noise benches passed signoff's 30-minute limit for a
       run, so the chain benches simulate the project's extraction with fingers merged (design
       notes, Extracted core in the chain benches).
   * - DR18
     - The DMGTR stage's gates, bias resistors and coupling capacitors load the input stage by about
       1 dB more than the coupling capacitors alone, and the gain budget leaves this out.
     - low
     - No change to the circuit, since the chain keeps 1.26 dB over the 15 dB limit at its worst case.
       The model takes the input stage's gain with the DMGTR cell itself as its load.
     - model bench at tt (make dynamic_range on commit c289ac3): the input stage gives 17.79 dB with the DMGTR cell as its
       load, against 18.79 dB in input_ac with the coupling capacitors alone (make blocks on commit
       4a10ef4), and the model meets the chain within 0.009 dB at every code.
   * - DR19
     - The CG device runs near strong inversion and the PMOS CS devices near weak inversion, both from
       one beta-multiplier current, so the balance is +1.50 dB and -12.2 degrees at ff_cold_highv, and
       the CS mirror gives 2.9 mA from a ratio meant for 2.0 mA.
     - high
     - Not fixed. A CG bias from a constant-gm cell of the CG's own device, with the CS current held
       to a copy of the cell's current, was built and run (design notes, Input stage bias from a
       constant-gm cell) and then taken out, because it met the balance budget at two of seven cases
       and raised the chain's NF at ss_hot_lowv from 6.48 to 7.12 dB.
     - input_ac at every corner and crossing (make crossings), and the constant-gm design's block
       benches on commit 6a33807. The CS NMOS device, since doubled in width for NF (DR30), gives
       -0.83 to +0.75 dB and up to -13.3 degrees over the corners and crossings (make crossings after
       commit ce5ca33). In signoff/pending as input_balance and gain_spread.
   * - DR20
     - The auxiliary bias follows the tail current, but the cancellation follows the main pair's
       overdrive, so the search ends on trim code 7 nearly everywhere and the improvement is 7.1 dB at
       ff_cold_highv.
     - high
     - The trim code moves the auxiliary current and the DMGTR tail together along a line (DR29). A
       replica loop that nulls the third-order difference of a scaled copy of the stage was studied at
       DC and not built, because the replica's mismatch removed its null in four of six draws at tt
       (design notes, Auxiliary bias replica loop).
     - iip3 at every corner, crossing and mismatch sample prints the code that the search holds, and
       trim_curve runs at every corner and crossing (make crossings). The iip3 bench on commit
       efcb9de holds code 6 at tt, ss_cold and tt_cold_lowv, code 2 at ss_hot_lowv and code 7 at the
       three ff cases, and trim_curve at tt gives an inner peak at code 6, 5.21 dB above the nearer
       end code. The ff cases still hold the end code, in signoff/pending as trim_peak.
   * - DR21
     - The auxiliary pair gives about 41 % of the stage's gm, so trim codes 1 to 7 raise the gain at
       code 0 by 2.05 to 2.27 dB.
     - high
     - Partly fixed. The tail falls as the auxiliary current rises along the trim line (DR29), but the
       line is set for the IIP3 optimum and the power row, not for constant gain.
     - gain at every corner and crossing prints the gain at code 0 for every trim code and its span
       (gain_trim_span_db). On commit e09bbd1 it gives 1.69 dB at ss_hot_lowv and 1.50 dB at
       ff_hot_lowv, where code 7 has the least gain (15.65 dB). In signoff/pending as gain_over_trim.
   * - DR22
     - The vcm_main source has 15 mV of headroom at ss_hot_lowv.
     - high
     - MP_VCM is fed from its own standard-VT diode at a quarter of the beta unit's density, R_VCM is
       16 squares, and the cascode replica stack has 24 fingers a device, so vcas_aux sits 0.13 to
       0.20 V lower and MP_CAS holds its margin at ss_cold too.
     - bias_op prints the headroom of every bias source and the DMGTR tail and the least of them, held
       to 0.15 V by the bias_headroom row at every corner and crossing, the tail and its sources taken
       at trim code 1 as well, where the tail current is highest. It gives 165.1 mV at ss_cold and
       170.5 mV at tt_cold_lowv (the tail at code 1) and 175.1 to 268.9 mV elsewhere (make crossings
       on commit 71612ca).
   * - DR23
     - Every bench drove vdd from an ideal source and the IP had no decoupling. With the package the
       chain's IIP3 at tt fell from +0.34 to -5.47 dBm.
     - high
     - The board carries the package (1 nH in rf_in and vdd, 0.5 nH in vss, 0.5 ohm of regulator, 0.3 pF
       on every pin), and a decoupling cell of MIM plates over NMOS gate capacitance, damped by a
       res_high_po array, gives 736 pF between vdd and vss at tt.
     - Every chain bench, the input block benches, bias_op, detector_gain and the model bench's transistor
       decks run with the package. supply_impedance gives 0.51, 0.87 and 0.59 ohm at 10, 433.92 and
       870 MHz at tt. With the cell the package cost 0.87 dB of IIP3 at tt (iip3 on commit 36bf495
       against a scratch board with an ideal supply), through the regulator's 10 MHz ripple at the
       auxiliary gates. With the input stage's supply path mended (DR31) it costs 0.07 dB at tt (iip3
       on commit efcb9de, -1.06 dBm, against -0.99 dBm on a copy with an ideal supply). The bias
       start-up and DMGTR block benches still run from an ideal supply (package_block_benches).
   * - DR24
     - The two mid buses are 0.6 um metal4 lines about 430 um long (34 ohm) against 24.9 ohm for the
       half of segment 11, with one cut per via level on every strip head. A resistance extraction of
       the core gives steps falling from 1.48 dB at code 1 to 0.21 dB at code 12.
     - high
     - The core is redrawn. The ladder runs in one row beside the loads and the pair, the lowest
       resistance nearest the drains, its upper and lower halves above and below the switch row, the
       mid buses 6 um wide on m3 and m4, and every strip head under a via array.
     - The core's configuration runs signoff's resistance extraction, and its step rows give steps of 1.78 to 1.98 dB
       at tt, ss_cold and ff_hot (clean-clone CI run of commit 9daadfa). make wiring on commit 363ea10 gives each half's wiring as 16.4 to 23.6 % of the
       half, 0.70 to 1.86 % without the strips' own heads and the switch fingers' own diffusion and
       contacts, against the 1 % target, in signoff/pending as dmgtr_ladder_wiring.
   * - DR25
     - The source contacts cover 35 % of each strip and every DC return shares one 0.6 um spine, so
       with resistance the tail falls 19 % and the auxiliary pair 27 %, and the gain at code 0 1.4 dB.
     - high
     - Full source contacts on the tail, its diode and both pairs, the tail diode as one finger
       inside each tail row on one source bar along the axis, and the auxiliary sources on bars of m3
       and m4 returned on a 6 um riser with m5 over it to the vss pin.
     - dmgtr_wiring at tt (make wiring on commit 363ea10) gives the tail 0.42 % and the auxiliary
       pair 2.15 % under the schematic's, against 2 %. The auxiliary miss stands in signoff/pending as
       dmgtr_aux_current.
   * - DR26
     - Every via on the DC paths is a single cut. Load heads carry 0.53 mA through one via1 (0.29 mA
       limit at 90 C), the load buses 1.06 mA and the tail stubs 0.735 mA through one via3 (0.48 mA).
     - high
     - Via arrays and straps sized from the worst DC currents over corners and trim codes (tail
       2.5 mA at trim code 1, auxiliary pair 0.8 mA a side at code 7).
     - make em on commit 9daadfa lists 304 DC vias and straps from the layout script's own figures
       against the kit's technology LEF, with a least margin of 2.33 (doc/ingavar_dmgtr_em.txt).
   * - DR27
     - The extracted mid nodes carry 1.62 pF a side against the 1 pF budget, of which 0.98 pF is the
       devices. The budget is restated at 1.3 pF.
     - medium
     - Sources on the outer strips of the main and cascode units, the switches' inner nodes joined to
       their strips by short risers off the mid buses, and every switch at 0.6 of its former width
       with its strips shortened to keep the segment.
     - The mid_cap_extracted row of the core's configuration gives 1.13 to 1.17 pF with wiring resistance
       at the three corners (clean-clone CI run of commit 9daadfa), against 1.3 pF.
   * - DR28
     - mid_p and mid_n have different neighbours and gate buses of different length, so mid_p couples
       21.1 fF to vcas_aux against 10.4 fF for mid_n, and the core rejects common mode to differential
       by 38 dB with resistance.
     - medium
     - The lower half mirrors the upper with p and n exchanged, both ladder buses are mirror images
       about the switch row, the mid risers stand between two tail risers, each pair of p and n lines
       runs to the same length, and the switches have odd finger counts.
     - make wiring on commit 363ea10 gives mid_p's and mid_n's coupling to every neighbour above 1 fF
       within 1.92 %, and dmgtr_wiring gives 81.1 dB of common mode to differential rejection with
       resistance (117.3 dB for the schematic).
   * - DR29
     - The trim covers temperature but not process. Across the process and resistor corners at 27 C the
       IIP3 optimum spans 0.53 to 1.9 times the auxiliary current of code 4 against a DAC of 0.65 to
       1.35, and at ff IIP3 is flat in auxiliary current unless the tail is lowered.
     - high
     - The trim code sets the auxiliary current and a tail DAC together, from 0.53 times the former
       code 4 auxiliary current and 1.22 times its tail at code 1 to 1.66 and 0.31 at code 7, the tail
       falling to its floor at code 7 alone. Code 0 has the tail of code 4 (design notes, Trim line of
       auxiliary and tail current).
     - trim_curve at every corner and crossing (make crossings) prints IIP3 and gain per code, and
       the iip3 bench the code each search holds. On commit efcb9de IIP3 is at least -8.76 dBm
       (ff_cold_highv) at every corner and crossing, and the improvement at least 6.97 dB (ff_hot).
       The ff cases hold code 7 and their improvement stays under 10 dB, in signoff/pending as
       trim_peak and linearity_margins.
   * - DR30
     - NF at ss_hot_lowv is the input stage's, and the search takes the DMGTR stage's current away:
       6.46 dB on the held code 1.
     - high
     - The search holds the code above the best where it gives up at most 3 dB of IIP3, the buffer's
       followers are three times wider at 0.79 mA, and the CS NMOS device is twice as wide at the same
       current.
     - noise at every corner and crossing prints F - 1 per block and device at 27 and 85 C. On commit
       efcb9de it gives 5.92 dB at ss_hot_lowv on code 2 and 5.94 dB at ff_hot_lowv on code 7, the
       highest. NF at 85 C over 5.5 dB at five cases stands in signoff/pending as nf_target.
   * - DR31
     - in_n follows vdd by 2.17 at 10 MHz, because the CS PMOS's gate is tied to rf_in, which followed
       vss, and the package costs 0.87 dB of IIP3 at tt.
     - medium
     - The CG gate decoupling (eight units of nine) and the drain loop's sense filter return to vdd,
       so rf_in and both CS gates follow the supply at 10 MHz. Raising the DMGTR's gate coupling
       corners three times was run on a copy for comparison and not taken (design notes, Supply ripple
       at 10 MHz and the input stage).
     - supply_path at every corner and crossing: in_n over vdd at 10 MHz is 0.47 to 0.93 on commit
       1338f93, and 0.23 to 0.58 with the trim line and the wider CS NMOS device (make crossings after
       commit ce5ca33). The package's cost in IIP3 at tt fell from 0.87 to 0.22 dB on that commit and is
       0.07 dB on commit efcb9de (iip3 against a copy with an ideal supply).
   * - DR32
     - The auxiliary reference's VGS/R loop has 29 to 34 degrees of phase margin, unity gain at 75 to
       120 MHz, and no stability bench.
     - high
     - C_AUX_COMP, 0.52 pF of MIM from aux_gate_drive to vss.
     - bias_loop by Tian's probe, held to 45 degrees by the bias_loop_phase_margin row at every corner
       and crossing: 83.7 to 86.3 degrees with unity at 6.8 to 12.1 MHz on commit 03e068e. startup
       gives 1.00 us at tt and 1.30 us at ff_cold_highv there.
   * - DR33
     - MP_CAS, the vcas_aux source, has 44 mV of headroom at ss_cold with vcas_aux at 1.55 V on 1.7 V.
     - medium
     - The cascode replica stack has 24 fingers a device at the same current, which lowers vcas_aux by
       0.13 to 0.20 V (DR22). The trim DAC is centred on the lower auxiliary drains.
     - bias_op and the bias_headroom row, which takes MP_CAS among every bias source: 179.5 mV at
       ss_cold on commit 03e068e.
   * - DR34
     - NF at ff_hot_lowv_rclow reads 6.02 dB at the held code 7, whose halved tail lowers the gain.
     - medium
     - One PMOS unit more for the buffer at code 7 alone.
     - noise at that crossing gives 5.95 dB (clean-clone CI run of commit 74f6eb3).
