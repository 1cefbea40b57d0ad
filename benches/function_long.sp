Ingavar whole circuit over every code, enable and test mode

.include chain/ingavar.spice
.include chain/logic_cosim.spice
.include benches/board.spice

* schedule, read by the post script
*   en at 0.1 us, codes 0 to 15 from 2 us, 150 ns each
*   en low from 4.4 to 5 us (off state read from 4.9 to 5 us), code 0 read again from 6.3 to 6.6 us
*   pins to code 5 at 6.6 us, test high from 6.7 to 7.7 us (read 7.5 to 7.7 us), normal again read 8.3 to 8.5 us
.param vdd=1.8 trim=4 edge=200p
vsupply supply 0 {vdd}
vsource rf_src 0 dc 0 sin(0 0.00632 433.92e6)
ven en_drive 0 pwl(0 0 0.1u 0 {0.1u+edge} {vdd} 4.4u {vdd} {4.4u+edge} 0 5u 0 {5u+edge} {vdd})
vtest test_drive 0 pwl(0 0 6.7u 0 {6.7u+edge} {vdd} 7.7u {vdd} {7.7u+edge} 0)
vstrobe strobe_drive 0 0

* the code sweep, then code 5 from a second source in series
vgain0 gain0_drive gain0_late pulse(0 {vdd} 2.15u {edge} {edge} {150n-edge} 300n 8)
vgain1 gain1_drive 0 pulse(0 {vdd} 2.3u {edge} {edge} {300n-edge} 600n 4)
vgain2 gain2_drive gain2_late pulse(0 {vdd} 2.6u {edge} {edge} {600n-edge} 1.2u 2)
vgain3 gain3_drive 0 pulse(0 {vdd} 3.2u {edge} {edge} {1.2u-edge} 2.4u 1)
vgain0_late gain0_late 0 pwl(0 0 6.6u 0 {6.6u+edge} {vdd})
vgain2_late gain2_late 0 pwl(0 0 6.6u 0 {6.6u+edge} {vdd})
vtrim0 trim0_drive 0 {vdd*(trim-2*floor(trim/2))}
vtrim1 trim1_drive 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim2 trim2_drive 0 {vdd*floor(trim/4)}

.control
save out_p out_n rf_in det vsupply#branch
tran 50p 8.5u
let output = v(out_p) - v(out_n)
set wr_singlescale
set numdgt=16
wrdata long.txt output v(rf_in) v(out_p) v(out_n) v(det) i(vsupply)
rusage time
.endc
.end
