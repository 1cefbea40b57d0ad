ingavar_input block bench, stability of the CS drain loop
.include build/cells/ingavar_input.spice
.include benches/package.spice

* board supply through the package
vsupply supply 0 {vdd}
xpackage_supply supply vdd vss package_supply
ibias vdd ibias 50u
ven en 0 {vdd}

* 50 ohm port through the off-chip coupling capacitor
vsrc src 0 0
rsrc src port 50
cport port rf_lead 100p
xpackage_rf rf_lead rf_in vss package_rf

xdut vdd vss rf_in in_p in_n ibias en ingavar_input

* DMGTR coupling capacitors and the wire to them
xload_p in_p vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14
xload_n in_n vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14
cwire_p in_p vss 20f
cwire_n in_n vss 20f

* Tian's probe at the drain end of the sense resistor. The cell's own sense
* resistor is opened below and this copy closes the loop through the probe,
* so the loop stays closed at DC.
vprobe in_n sense_in dc 0 ac 1
iprobe vss in_n dc 0 ac 0
xsense_copy xdut.cs_sense sense_in vss sky130_fd_pr__res_high_po W=0.35 L=3

.control
set num_threads=1
alter @r.xdut.xrsense.rbody[resistance] = 1e15
op
let in_n_v = v(in_n)
let sense_offset_mv = (v(xdut.cs_sense) - v(in_n))*1e3
print in_n_v sense_offset_mv

* voltage injection, then current injection
ac dec 40 100 1g
let b = -i(vprobe)
let d = v(in_n)
alter iprobe acmag=1
alter vprobe acmag=0
ac dec 40 100 1g
let a = -i(vprobe)
let c = v(in_n)
let loop = (2*(a*ac1.d - ac1.b*c) - a + ac1.d)/(2*(ac1.b*c - a*ac1.d) + a - ac1.d + 1)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

meas ac loop_gain_db find loop_db at=1k
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_deg find loop_deg when loop_db=0 fall=1
meas ac loop_10m_db find loop_db at=10meg
let phase_margin_deg = 180 + unity_deg
print loop_gain_db unity_hz phase_margin_deg loop_10m_db
.endc
.end
