ingavar_input block bench, gain, balance and input match
.include build/cells/ingavar_input.spice
.include benches/package.spice

* board supply through the package
vsupply supply 0 {vdd}
xpackage_supply supply vdd vss package_supply
ibias vdd ibias 50u
ven en 0 {vdd}

* 50 ohm port through the off-chip coupling capacitor
vsrc src 0 dc 0 ac 1
rsrc src port 50 temp=16.85
cport port rf_lead 100p
xpackage_rf rf_lead rf_in vss package_rf

xdut vdd vss rf_in in_p in_n ibias en ingavar_input

* DMGTR coupling capacitors and the wire to them
xload_p in_p vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14
xload_n in_n vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14
cwire_p in_p vss 20f
cwire_n in_n vss 20f

.control
set num_threads=1
ac lin 1 433.92meg 433.92meg

* differential output over the rf_in amplitude
let gain = (v(in_p) - v(in_n))/v(rf_in)
let gain_db = db(gain)
let gain_deg = 180/pi*cph(gain)
let gain_p_db = db(v(in_p)/v(rf_in))
let gain_n_db = db(v(in_n)/v(rf_in))
let balance_db = db(v(in_p)/v(in_n))
let balance_deg = 180/pi*cph(-v(in_p)/v(in_n))
let cs_gate_loss_db = db(v(xdut.cs_gp)/v(rf_in))

* reflection at the 50 ohm port, off-chip capacitor included
let s11 = 2*v(port)/v(src) - 1
let s11_db = db(s11)
let zin = 50*(1 + s11)/(1 - s11)
let zin_re = real(zin)
let zin_im = imag(zin)
print gain_db gain_deg gain_p_db gain_n_db balance_db balance_deg cs_gate_loss_db s11_db zin_re zin_im
.endc
.end
