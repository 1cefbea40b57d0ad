Ingavar whole circuit from a supply ramp and enable, gain at code 0

.include chain/ingavar.spice
.include chain/logic_cosim.spice
.include benches/board.spice

* supply ramps over 1 us, en follows at 1.2 us, gain read from 2.4 to 3 us at -40 dBm
.param vdd=1.8 trim=4 edge=200p
vsupply supply 0 pwl(0 0 1u {vdd})
vsource rf_src 0 dc 0 sin(0 0.00632 433.92e6)
ven en_drive 0 pwl(0 0 1.2u 0 {1.2u+edge} {vdd})
vtest test_drive 0 0
vstrobe strobe_drive 0 0
vgain0 gain0_drive 0 0
vgain1 gain1_drive 0 0
vgain2 gain2_drive 0 0
vgain3 gain3_drive 0 0
vtrim0 trim0_drive 0 pwl(0 0 1u {vdd*(trim-2*floor(trim/2))})
vtrim1 trim1_drive 0 pwl(0 0 1u {vdd*(floor(trim/2)-2*floor(trim/4))})
vtrim2 trim2_drive 0 pwl(0 0 1u {vdd*floor(trim/4)})

.control
save out_p out_n rf_in
tran 50p 3u
let output = v(out_p) - v(out_n)
set wr_singlescale
set numdgt=16
wrdata tone.txt output v(rf_in)
rusage time
.endc
.end
