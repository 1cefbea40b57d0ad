ingavar_input block bench, loop of the constant-gm cell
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

* Tian's probe at the diode side's gate. The cell's own Rloop is opened below and
* this copy closes the loop through the probe, so no DC path breaks.
vprobe xdut.vg loop_probe dc 0 ac 1
iprobe vss xdut.vg dc 0 ac 0
xloop_copy xdut.gm_feed loop_probe vss sky130_fd_pr__res_high_po W=5.73 L=2

.control
set num_threads=1
alter @r.xdut.xrloop.rbody[resistance] = 1e15
op
let cell_ua = @m.xdut.xmgm.msky130_fd_pr__nfet_01v8[id]*1e6
print cell_ua

* voltage injection, then current injection
ac dec 40 1k 10g
let b = -i(vprobe)
let d = v(xdut.vg)
alter iprobe acmag=1
alter vprobe acmag=0
ac dec 40 1k 10g
let a = -i(vprobe)
let c = v(xdut.vg)
let loop = (2*(a*ac1.d - ac1.b*c) - a + ac1.d)/(2*(ac1.b*c - a*ac1.d) + a - ac1.d + 1)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

* The cell's loop feeds back positively with a gain under one, so its
* magnitude never crosses 0 dB; the figures are its peak and its gain margin.
meas ac loop_gain_db find loop_db at=10k
meas ac loop_deg_10k find loop_deg at=10k
let loop_peak_db = vecmax(loop_db)
let gain_margin_db = -loop_peak_db
print loop_gain_db loop_deg_10k loop_peak_db gain_margin_db
.endc
.end
