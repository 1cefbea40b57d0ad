ingavar_input block bench, start-up from a supply ramp with en tied to the supply
.include build/cells/ingavar_input.spice
.include benches/package.spice

* board supply ramps over 2 us through the package, en follows it through 100 ohm
vsupply supply 0 pwl(0 0 2u {vdd})
xpackage_supply supply vdd vss package_supply
ren supply en 100

* the bias block's current arrives after its own start-up
ibias vdd ibias pwl(0 0 1u 0 2u 50u)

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
save vsupply#branch xdut.vg rf_in in_n
tran 2n 8u 0 5n

* the cell's gate and the stage current at the end, and when vg reached 95 percent
meas tran vg_final find v(xdut.vg) at=7.9u
meas tran supply_final avg vsupply#branch from=7.5u to=7.9u
meas tran rf_in_final find v(rf_in) at=7.9u
let on_supply_ma = -supply_final*1e3
let vg_near = 0.95*vg_final
meas tran vg_95_time when v(xdut.vg)=vg_near rise=1
let startup_vg_us = (vg_95_time - 2u)*1e6
print vg_final rf_in_final on_supply_ma startup_vg_us
.endc
.end
