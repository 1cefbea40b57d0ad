Ingavar supply power in normal and test mode

.include chain/ingavar.spice
.include chain/logic_cosim.spice
.include benches/board.spice

* en at 0.1 us, normal mode read from 2.5 to 3 us, test mode from 4.5 to 5 us
* trim code 1 draws the most current, its tail at the top of the trim line; code 7, with the buffer step, draws 0.09 mW less at tt
.param vdd=1.8 trim=1 edge=200p
vsupply supply 0 {vdd}
vsource rf_src 0 dc 0
ven en_drive 0 pwl(0 0 0.1u 0 {0.1u+edge} {vdd})
vtest test_drive 0 pwl(0 0 3u 0 {3u+edge} {vdd})
vstrobe strobe_drive 0 0
vgain0 gain0_drive 0 0
vgain1 gain1_drive 0 0
vgain2 gain2_drive 0 0
vgain3 gain3_drive 0 0
vtrim0 trim0_drive 0 {vdd*(trim-2*floor(trim/2))}
vtrim1 trim1_drive 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim2 trim2_drive 0 {vdd*floor(trim/4)}

.control
save vdd vss vsupply#branch
tran 1n 5u
let supply_power = -(v(vdd) - v(vss)) * i(vsupply)
meas tran normal_w avg supply_power from=2.5u to=3u
meas tran test_w avg supply_power from=4.5u to=5u
let power_mw = 1000 * (normal_w + test_w + abs(normal_w - test_w)) / 2
print power_mw
rusage time
.endc
.end
