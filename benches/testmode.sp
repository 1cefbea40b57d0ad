Ingavar test mode at the minimum entry times, -30 dBm tone

.include chain/ingavar.spice
.include chain/logic_cosim.spice
.include benches/board.spice

* en at 0.1 us, test 5 us later, first strobe 1 us after test, then one edge per 200 ns
.param vdd=1.8 trim=4 edge=200p
vsupply supply 0 {vdd}
vsource rf_src 0 dc 0 sin(0 0.02 433.92e6)
ven en_drive 0 pwl(0 0 0.1u 0 {0.1u+edge} {vdd})
vtest test_drive 0 pwl(0 0 5.1u 0 {5.1u+edge} {vdd})
vstrobe strobe_drive 0 pulse(0 {vdd} 6.1u {edge} {edge} 100n 200n 13)
vgain0 gain0_drive 0 {vdd}
vgain1 gain1_drive 0 0
vgain2 gain2_drive 0 {vdd}
vgain3 gain3_drive 0 0
vtrim0 trim0_drive 0 {vdd*(trim-2*floor(trim/2))}
vtrim1 trim1_drive 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim2 trim2_drive 0 {vdd*floor(trim/4)}

.control
save det done xdut.shunt_n0 xdut.shunt_n1 xdut.shunt_n2 xdut.shunt_n3 xdut.shunt_n4 xdut.shunt_n5
+ xdut.shunt_n6 xdut.shunt_n7 xdut.shunt_n8 xdut.shunt_n9 xdut.shunt_n10 xdut.shunt_n11
tran 50p 8.7u
set wr_singlescale
set numdgt=16
wrdata testmode.txt v(det) v(done) v(xdut.shunt_n0) v(xdut.shunt_n1) v(xdut.shunt_n2) v(xdut.shunt_n3)
+ v(xdut.shunt_n4) v(xdut.shunt_n5) v(xdut.shunt_n6) v(xdut.shunt_n7) v(xdut.shunt_n8) v(xdut.shunt_n9)
+ v(xdut.shunt_n10) v(xdut.shunt_n11)
rusage time
.endc
.end
