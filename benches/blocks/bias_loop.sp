ingavar_bias block bench, stability of the auxiliary reference's VGS/R loop
.include build/cells/ingavar_bias.spice
.include benches/package.spice
.param vdd=1.8

* board supply through the package
vsupply supply 0 {vdd}
xpackage supply vdd vss package_supply
ven en_drive 0 {vdd}
ren en_drive en 100
vtrim0 trim0_drive 0 0
vtrim1 trim1_drive 0 0
vtrim2 trim2_drive 0 {vdd}
rtrim0 trim0_drive trim0 100
rtrim1 trim1_drive trim1 100
rtrim2 trim2_drive trim2 100

xdut vdd vss en trim0 trim1 trim2 ibias_input ibias_dmgtr ibias_buffer ibias_detector vaux vcas_aux vcm_main ingavar_bias

* receiving diodes, one per bias pin
xload_input ibias_input ibias_input vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_dmgtr ibias_dmgtr ibias_dmgtr vss vss sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
xload_buffer ibias_buffer ibias_buffer vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_detector ibias_detector ibias_detector vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate loads of the DMGTR pairs and cascodes
xload_vaux vaux vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
xload_vcas vcas_aux vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
xload_vcm vcm_main vss sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1

* Tian's probe at the gate of MN_AUX_VGS. The cell's own device is scaled to
* nothing below and this copy, its gate behind the probe, closes the loop, so
* the loop stays closed at DC.
vprobe xdut.aux_vgs vgs_gate dc 0 ac 1
iprobe vss xdut.aux_vgs dc 0 ac 0
xvgs_copy xdut.aux_gate_drive vgs_gate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'

.control
set num_threads=1
alter @m.xdut.xmn_aux_vgs.msky130_fd_pr__nfet_01v8[m] = 1e-9
op
let vgs_over_r_ua = 1e6*@m.xdut.xmn_aux_follow.msky130_fd_pr__nfet_01v8[id]
let copy_ua = 1e6*@m.xvgs_copy.msky130_fd_pr__nfet_01v8[id]
let cell_device_na = 1e9*@m.xdut.xmn_aux_vgs.msky130_fd_pr__nfet_01v8[id]
let aux_gate_drive_v = v(xdut.aux_gate_drive)
let aux_vgs_v = v(xdut.aux_vgs)
print vgs_over_r_ua copy_ua cell_device_na aux_gate_drive_v aux_vgs_v

* voltage injection, then current injection
ac dec 40 100 10g
let b = -i(vprobe)
let d = v(xdut.aux_vgs)
alter iprobe acmag=1
alter vprobe acmag=0
ac dec 40 100 10g
let a = -i(vprobe)
let c = v(xdut.aux_vgs)
let loop = (2*(a*ac1.d - ac1.b*c) - a + ac1.d)/(2*(ac1.b*c - a*ac1.d) + a - ac1.d + 1)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

meas ac loop_gain_db find loop_db at=1k
meas ac loop_low_deg find loop_deg at=1k
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_deg find loop_deg when loop_db=0 fall=1
let phase_margin_deg = 180 + unity_deg
let unity_mhz = unity_hz/1e6
print loop_gain_db loop_low_deg unity_mhz phase_margin_deg
.endc
.end
