Ingavar bias start-up from supply ramps of 1 us and 100 us, and from enable

.include chain/ingavar.spice
.include build/logic/ingavar_logic_gates.spice
.include benches/board.spice

* the three starts differ only in these parameters, so the circuit and its mismatch draw stay the same
.param vdd=1.8 trim=4 ramp=1u enable_at=0 edge=200p
vsupply supply 0 pwl(0 0 {ramp} {vdd})
vsource rf_src 0 dc 0
ven en_drive 0 pwl(0 0 {enable_at} 0 {enable_at+ramp} {vdd})
vtest test_drive 0 0
vstrobe strobe_drive 0 0
vgain0 gain0_drive 0 0
vgain1 gain1_drive 0 0
vgain2 gain2_drive 0 0
vgain3 gain3_drive 0 0
vtrim0 trim0_drive 0 pwl(0 0 {ramp} {vdd*(trim-2*floor(trim/2))})
vtrim1 trim1_drive 0 pwl(0 0 {ramp} {vdd*(floor(trim/2)-2*floor(trim/4))})
vtrim2 trim2_drive 0 pwl(0 0 {ramp} {vdd*floor(trim/4)})

* bias currents as the receiving diodes see them, the DMGTR's at its tail DAC's base in the bias block, and the drop on
* each DMGTR load, which carries the tail and auxiliary currents; the core is extracted, so its devices have no names here
* reset forgets the saves, so each run saves again
.control
set wr_singlescale
set numdgt=16
set currents = ( @m.xdut.xinput.xmbl.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmp_tail_base.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbuffer.xm3.msky130_fd_pr__nfet_01v8[id] )
set records = ( $currents v(vdd)-v(xdut.mid_p) v(vdd)-v(xdut.mid_n) )

save $currents vdd xdut.mid_p xdut.mid_n
tran 2n 8u
wrdata startup1.txt $records

alterparam ramp=100u
reset
save $currents vdd xdut.mid_p xdut.mid_n
tran 20n 108u
wrdata startup2.txt $records

alterparam ramp=200p
alterparam enable_at=1u
reset
save $currents vdd xdut.mid_p xdut.mid_n
tran 2n 8u
wrdata startup3.txt $records
rusage time
.endc
.end
