ingavar_bias operating point, trim codes and power-down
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
vsense_input ibias_input load_input 0
vsense_dmgtr ibias_dmgtr load_dmgtr 0
vsense_buffer ibias_buffer load_buffer 0
vsense_detector ibias_detector load_detector 0
xload_input load_input load_input vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_buffer load_buffer load_buffer vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_detector load_detector load_detector vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DMGTR main pair at DC, its tail and the tail's mirror diode on ibias_dmgtr
xload_dmgtr load_dmgtr load_dmgtr vss vss sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
xtail tail load_dmgtr vss vss sky130_fd_pr__nfet_01v8 W=480 L=1 nf=30 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
xmain_p mid vcm_main tail vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
xmain_n mid vcm_main tail vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
vmid mid vss {vdd-0.114}

* one auxiliary device of the DMGTR and its cascode at DC
xaux_device aux_drain vaux vss vss sky130_fd_pr__nfet_01v8 W=270 L=0.15 nf=54 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
xaux_cascode mid vcas_aux aux_drain vss sky130_fd_pr__nfet_01v8 W=135 L=0.15 nf=54 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'

* gate loads of the DMGTR pairs and cascodes
xload_vaux vaux vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
xload_vcas vcas_aux vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
xload_vcm vcm_main vss sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1

.control
set num_threads=1
op

let supply_ua = -1e6*i(vsupply)
let ibias_input_ua = 1e6*i(vsense_input)
let ibias_dmgtr_ua = 1e6*i(vsense_dmgtr)
let ibias_buffer_ua = 1e6*i(vsense_buffer)
let ibias_detector_ua = 1e6*i(vsense_detector)
let beta_ua = 1e6*@m.xdut.xmn_beta_diode.msky130_fd_pr__nfet_01v8[id]
let vcm_replica_ua = 1e6*@m.xdut.xmn_vcm_replica.msky130_fd_pr__nfet_01v8[id]
let vgs_over_r_ua = 1e6*@m.xdut.xmn_aux_follow.msky130_fd_pr__nfet_01v8[id]
let share_ua = 1e6*@m.xdut.xmn_aux_share.msky130_fd_pr__nfet_01v8[id]
let aux_reference_ua = -1e6*@m.xdut.xmp_aux_diode.msky130_fd_pr__pfet_01v8_lvt[id]
let replica_ua = 1e6*@m.xdut.xmn_rep_aux.msky130_fd_pr__nfet_01v8[id]
let cascode_bias_ua = 1e6*@m.xdut.xmn_rep_cas.msky130_fd_pr__nfet_01v8[id]
let startup_ua = 1e6*@m.xdut.xmp_start_pullup.msky130_fd_pr__pfet_01v8[id]
let tail_ma = 1e3*@m.xtail.msky130_fd_pr__nfet_01v8[id]
let tail_margin = v(tail) - @m.xtail.msky130_fd_pr__nfet_01v8[vdsat]
let main_finger_ua = 1e6*@m.xmain_p.msky130_fd_pr__nfet_01v8[id]/8
let vcm_source = v(xdut.vcm_src)
let aux_device_ua = 1e6*@m.xaux_device.msky130_fd_pr__nfet_01v8[id]
let aux_finger_ua = aux_device_ua/54
let cascode_foot = v(xdut.cas_foot)
let kick = v(xdut.kick)
echo "supply_ua = $&supply_ua"
echo "ibias_input_ua = $&ibias_input_ua"
echo "ibias_dmgtr_ua = $&ibias_dmgtr_ua"
echo "ibias_buffer_ua = $&ibias_buffer_ua"
echo "ibias_detector_ua = $&ibias_detector_ua"
echo "beta_ua = $&beta_ua"
echo "vcm_replica_ua = $&vcm_replica_ua"
echo "vcm_main_v = $&v(vcm_main)"
echo "vcm_source_v = $&vcm_source"
echo "vgs_over_r_ua = $&vgs_over_r_ua"
echo "share_ua = $&share_ua"
echo "aux_reference_ua = $&aux_reference_ua"
echo "replica_ua = $&replica_ua"
echo "cascode_bias_ua = $&cascode_bias_ua"
echo "vaux_v = $&v(vaux)"
echo "vcas_aux_v = $&v(vcas_aux)"
echo "cascode_foot_v = $&cascode_foot"
echo "aux_drain_v = $&v(aux_drain)"
echo "aux_device_ua = $&aux_device_ua"
echo "aux_finger_ua = $&aux_finger_ua"
echo "tail_ma = $&tail_ma"
echo "tail_v = $&v(tail)"
echo "tail_margin_v = $&tail_margin"
echo "main_finger_ua = $&main_finger_ua"
echo "startup_pullup_ua = $&startup_ua"
echo "kick_v = $&kick"
echo "ibias_input_v = $&v(ibias_input)"

* headroom of every current source, Vds minus Vdsat
let headroom_mp_out_input_mv = 1000*(abs(@m.xdut.xmp_out_input.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmp_out_input.msky130_fd_pr__pfet_01v8[vdsat]))
let headroom_mp_tail_base_mv = 1000*(abs(@m.xdut.xmp_tail_base.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmp_tail_base.msky130_fd_pr__pfet_01v8[vdsat]))
let headroom_mp_tail_dac_0_mv = 1000*(abs(@m.xdut.xmp_tail_dac_0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmp_tail_dac_0.msky130_fd_pr__pfet_01v8[vdsat]))
let headroom_mp_tail_dac_1_mv = 1000*(abs(@m.xdut.xmp_tail_dac_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmp_tail_dac_1.msky130_fd_pr__pfet_01v8[vdsat]))
let headroom_mp_tail_step_mv = 1000*(abs(@m.xdut.xmp_tail_step.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmp_tail_step.msky130_fd_pr__pfet_01v8[vdsat]))
let headroom_mp_out_buffer_mv = 1000*(abs(@m.xdut.xmp_out_buffer.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmp_out_buffer.msky130_fd_pr__pfet_01v8[vdsat]))
let headroom_mp_out_detector_mv = 1000*(abs(@m.xdut.xmp_out_detector.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmp_out_detector.msky130_fd_pr__pfet_01v8[vdsat]))
let headroom_mp_vcm_mv = 1000*(abs(@m.xdut.xmp_vcm.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmp_vcm.msky130_fd_pr__pfet_01v8[vdsat]))
let headroom_mn_vcm_feed_mv = 1000*(abs(@m.xdut.xmn_vcm_feed.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmn_vcm_feed.msky130_fd_pr__nfet_01v8[vdsat]))
let headroom_mp_beta_mirror_mv = 1000*(abs(@m.xdut.xmp_beta_mirror.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmp_beta_mirror.msky130_fd_pr__pfet_01v8[vdsat]))
let headroom_mn_beta_wide_mv = 1000*(abs(@m.xdut.xmn_beta_wide.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmn_beta_wide.msky130_fd_pr__nfet_01v8[vdsat]))
let headroom_mp_aux_feed_mv = 1000*(abs(@m.xdut.xmp_aux_feed.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmp_aux_feed.msky130_fd_pr__pfet_01v8[vdsat]))
let headroom_mn_aux_share_mv = 1000*(abs(@m.xdut.xmn_aux_share.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmn_aux_share.msky130_fd_pr__nfet_01v8[vdsat]))
let headroom_mn_aux_vgs_mv = 1000*(abs(@m.xdut.xmn_aux_vgs.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmn_aux_vgs.msky130_fd_pr__nfet_01v8[vdsat]))
let headroom_mp_cas_mv = 1000*(abs(@m.xdut.xmp_cas.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmp_cas.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let headroom_mn_aux_follow_mv = 1000*(abs(@m.xdut.xmn_aux_follow.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmn_aux_follow.msky130_fd_pr__nfet_01v8[vdsat]))
let headroom_tail_mv = 1000*tail_margin
print headroom_mp_out_input_mv headroom_mp_tail_base_mv headroom_mp_tail_dac_0_mv headroom_mp_tail_dac_1_mv headroom_mp_tail_step_mv headroom_mp_out_buffer_mv headroom_mp_out_detector_mv headroom_mp_vcm_mv headroom_mn_vcm_feed_mv headroom_mp_beta_mirror_mv headroom_mn_beta_wide_mv headroom_mp_aux_feed_mv headroom_mn_aux_share_mv headroom_mn_aux_vgs_mv headroom_mn_aux_follow_mv headroom_mp_cas_mv headroom_tail_mv

* least headroom of these sources and the DMGTR tail at trim code 4, where every tail source but bit 2's is on
let least = headroom_tail_mv
let least = min(least, headroom_mp_out_input_mv)
let least = min(least, headroom_mp_tail_base_mv)
let least = min(least, headroom_mp_tail_dac_0_mv)
let least = min(least, headroom_mp_tail_dac_1_mv)
let least = min(least, headroom_mp_tail_step_mv)
let least = min(least, headroom_mp_out_buffer_mv)
let least = min(least, headroom_mp_out_detector_mv)
let least = min(least, headroom_mp_vcm_mv)
let least = min(least, headroom_mn_vcm_feed_mv)
let least = min(least, headroom_mp_beta_mirror_mv)
let least = min(least, headroom_mn_beta_wide_mv)
let least = min(least, headroom_mp_aux_feed_mv)
let least = min(least, headroom_mn_aux_share_mv)
let least = min(least, headroom_mn_aux_vgs_mv)
let least = min(least, headroom_mn_aux_follow_mv)
let least = min(least, headroom_mp_cas_mv)
* each op opens a new plot, so the figure goes on in a variable
set least_code4 = "$&least"

* trim codes
foreach code 0 1 2 3 4 5 6 7
  let code_value = $code
  let bit2 = floor(code_value/4)
  let bit1 = floor((code_value-4*bit2)/2)
  let bit0 = code_value-4*bit2-2*bit1
  let level0 = vdd*bit0
  let level1 = vdd*bit1
  let level2 = vdd*bit2
  alter vtrim0 dc = level0
  alter vtrim1 dc = level1
  alter vtrim2 dc = level2
  op
  let replica_code_ua = 1e6*@m.xdut.xmn_rep_aux.msky130_fd_pr__nfet_01v8[id]
  echo "trim$code vaux_v = $&v(vaux)"
  echo "trim$code vcas_aux_v = $&v(vcas_aux)"
  echo "trim$code replica_ua = $&replica_code_ua"
  let aux_code_ua = 1e6*@m.xaux_device.msky130_fd_pr__nfet_01v8[id]
  echo "trim$code aux_device_ua = $&aux_code_ua"
  let tail_code_ma = 1e3*@m.xtail.msky130_fd_pr__nfet_01v8[id]
  echo "trim$code tail_ma = $&tail_code_ma"
  * code 1 has the most tail current, so the tail and its sources have the least margin there
  if $code = 1
    let tail_code1 = 1000*(v(tail) - @m.xtail.msky130_fd_pr__nfet_01v8[vdsat])
    let least_code1 = tail_code1
    foreach source mp_tail_base mp_tail_dac_1 mp_tail_dac_2 mp_tail_step
      let source_code1 = 1000*(abs(@m.xdut.x{$source}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.x{$source}.msky130_fd_pr__pfet_01v8[vdsat]))
      echo "headroom_{$source}_code1_mv = $&source_code1"
      let least_code1 = min(least_code1, source_code1)
    end
    echo "headroom_tail_code1_mv = $&tail_code1"
    set tail_code1 = "$&least_code1"
  end
  if $code = 4
    let headroom_mp_base_code4_mv = 1000*(abs(@m.xdut.xmp_base.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmp_base.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    echo "headroom_mp_base_code4_mv = $&headroom_mp_base_code4_mv"
    set base_code4 = "$&headroom_mp_base_code4_mv"
  end
end

* trim sources and the buffer step at code 7, where every one is on
let headroom_mp_base_mv = 1000*(abs(@m.xdut.xmp_base.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmp_base.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let headroom_mp_dac_0_mv = 1000*(abs(@m.xdut.xmp_dac_0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmp_dac_0.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let headroom_mp_dac_1_mv = 1000*(abs(@m.xdut.xmp_dac_1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmp_dac_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let headroom_mp_dac_2_mv = 1000*(abs(@m.xdut.xmp_dac_2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmp_dac_2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let headroom_mp_buffer_step_mv = 1000*(abs(@m.xdut.xmp_buffer_step.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmp_buffer_step.msky130_fd_pr__pfet_01v8[vdsat]))
print headroom_mp_base_mv headroom_mp_dac_0_mv headroom_mp_dac_1_mv headroom_mp_dac_2_mv headroom_mp_buffer_step_mv
let ibias_buffer_code7_ua = 1e6*i(vsense_buffer)
echo "ibias_buffer_code7_ua = $&ibias_buffer_code7_ua"

* least headroom of every source, the trim sources at codes 4 and 7, the tail and its sources at code 1
let least = min($least_code4, $base_code4)
let least = min(least, $tail_code1)
let least = min(least, headroom_mp_base_mv)
let least = min(least, headroom_mp_dac_0_mv)
let least = min(least, headroom_mp_dac_1_mv)
let least = min(least, headroom_mp_dac_2_mv)
let least = min(least, headroom_mp_buffer_step_mv)
let headroom_min_mv = least
print headroom_min_mv

alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = vdd

* power-down, current taken from a transient
alter ven dc = 0
tran 2n 2u
meas tran supply_off avg i(vsupply) from=1u to=2u
let supply_off_na = -1e9*supply_off
echo "supply_off_na = $&supply_off_na"
meas tran vaux_off_v find v(vaux) at=2u
meas tran ibias_input_off_v find v(ibias_input) at=2u
meas tran ibias_dmgtr_off_v find v(ibias_dmgtr) at=2u
meas tran vcm_main_off_v find v(vcm_main) at=2u
meas tran ibias_off find i(vsense_dmgtr) at=2u
let ibias_off_na = 1e9*ibias_off
echo "ibias_off_na = $&ibias_off_na"
.endc
.end
