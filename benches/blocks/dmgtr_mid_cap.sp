DMGTR block, load and capacitance of each mid node at code 0, 433.92 MHz
.include build/cells/ingavar_dmgtr.spice
.include benches/blocks/dmgtr_ideal_bias.spice
.param vdd=1.8

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* input stage drains, 200 ohm per side
vsource_p source_p 0 dc 1.4 ac 0.5
vsource_n source_n 0 dc 1.4 ac 0.5 180
rsource_p source_p in_p 200
rsource_n source_n in_n 200

* gain code, all segments off
vshunt0 shunt_n0 0 {vdd}
vshunt1 shunt_n1 0 {vdd}
vshunt2 shunt_n2 0 {vdd}
vshunt3 shunt_n3 0 {vdd}
vshunt4 shunt_n4 0 {vdd}
vshunt5 shunt_n5 0 {vdd}
vshunt6 shunt_n6 0 {vdd}
vshunt7 shunt_n7 0 {vdd}
vshunt8 shunt_n8 0 {vdd}
vshunt9 shunt_n9 0 {vdd}
vshunt10 shunt_n10 0 {vdd}
vshunt11 shunt_n11 0 {vdd}

xdut vdd vss in_p in_n mid_p mid_n vaux vcas_aux vcm_main itail
+ shunt_n0 shunt_n1 shunt_n2 shunt_n3 shunt_n4 shunt_n5 shunt_n6 shunt_n7 shunt_n8 shunt_n9 shunt_n10 shunt_n11
+ ingavar_dmgtr

* buffer follower gates and wiring
xfollower_p mid_p vss sky130_fd_pr__cap_mim_m3_1 W=5.25 L=5.25
xfollower_n mid_n vss sky130_fd_pr__cap_mim_m3_1 W=5.25 L=5.25
cwire_load_p mid_p vss 20f
cwire_load_n mid_n vss 20f

* test current into the outputs, zero except for the load measurement
itest mid_p mid_n dc 0 ac 0

.control
set num_threads=1

* test current into the outputs, every segment off
op
alter vsource_p ac=0
alter vsource_n ac=0
alter itest ac=1
ac lin 1 433.92e6 433.92e6
let side_admittance = -2/(v(mid_p)-v(mid_n))
let load_ohm = 1/real(side_admittance)
let mid_ff = 1e15*imag(side_admittance)/(2*pi*433.92e6)
echo "load_ohm = $&load_ohm"
echo "mid_cap_ff = $&mid_ff"
.endc
.end
