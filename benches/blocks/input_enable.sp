ingavar_input block bench, enable, off state and start-up
.include build/cells/ingavar_input.spice
.include benches/package.spice

* board supply through the package
vsupply supply 0 {vdd}
xpackage_supply supply vdd vss package_supply

* en low until 1 us, high until 4 us, low again; 200 ps edges through 100 ohm
ven en_drive 0 pwl(0 0 1u 0 1.0002u {vdd} 4u {vdd} 4.0002u 0)
ren en_drive en 100

* the bias block's current follows en
ibias vdd ibias pwl(0 0 1u 0 1.0002u 50u 4u 50u 4.0002u 0)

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

.control
set num_threads=1
save vsupply#branch rf_in in_p in_n xdut.vg xdut.cs_gp xdut.cs_gn xdut.pref xdut.pg ibias
tran 1n 6u 0 2n

* off state before and after the enabled interval
meas tran off_supply_avg avg vsupply#branch from=0.8u to=0.95u
meas tran off_again_supply_avg avg vsupply#branch from=5.8u to=5.95u
let off_supply_na = -off_supply_avg*1e9
let off_again_supply_na = -off_again_supply_avg*1e9
meas tran off_rf_in find v(rf_in) at=0.9u
meas tran off_in_p find v(in_p) at=0.9u
meas tran off_in_n find v(in_n) at=0.9u
meas tran off_cg_gate find v(xdut.vg) at=0.9u
meas tran off_cs_gate find v(xdut.cs_gp) at=0.9u
meas tran off_cs_nmos_gate find v(xdut.cs_gn) at=0.9u
meas tran off_cs_reference find v(xdut.pref) at=0.9u
meas tran off_pmos_gate find v(xdut.pg) at=0.9u
meas tran off_ibias find v(ibias) at=0.9u

* start-up after en rises at 1 us
meas tran on_rf_in find v(rf_in) at=3.9u
meas tran on_in_p find v(in_p) at=3.9u
meas tran on_in_n find v(in_n) at=3.9u
meas tran on_supply_avg avg vsupply#branch from=3.8u to=3.95u
let on_supply_ma = -on_supply_avg*1e3
let rf_in_near = 0.99*on_rf_in
meas tran rf_in_99_time when v(rf_in)=rf_in_near rise=1 td=1u
let startup_rf_in_us = (rf_in_99_time - 1u)*1e6

* in_n settles from below, held by the drain loop
let in_n_near = 0.99*on_in_n
meas tran in_n_99_time when v(in_n)=in_n_near rise=last
let startup_in_n_us = (in_n_99_time - 1u)*1e6
print off_supply_na off_again_supply_na on_supply_ma startup_rf_in_us startup_in_n_us
.endc
.end
