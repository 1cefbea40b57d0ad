ingavar_input block bench, operating point and margins
.include build/cells/ingavar_input.spice
.include benches/package.spice

* board supply through the package
vsupply supply 0 {vdd}
xpackage_supply supply vdd vss package_supply
ibias vdd ibias 50u
ven en 0 {vdd}

* 50 ohm port through the off-chip coupling capacitor
vsrc src 0 0
rsrc src port 50 temp=16.85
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
op

let rf_in_v = v(rf_in)
let in_p_v = v(in_p)
let in_n_v = v(in_n)
let cg_gate_v = v(xdut.vg)
let ibias_v = v(ibias)
let cs_gate_v = v(xdut.cs_gp)
let supply_ma = -i(vsupply)*1e3
let block_ma = supply_ma - 0.05
let cg_ma = @m.xdut.xmcg.msky130_fd_pr__nfet_01v8[id]*1e3
let cs_ma = abs(@m.xdut.xmcsp.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmcsp2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmcsp3.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmcsp4.msky130_fd_pr__pfet_01v8[id])*1e3
let cs_nmos_ma = @m.xdut.xmcsn.msky130_fd_pr__nfet_01v8[id]*1e3
let cs_nmos_gate_v = v(xdut.cs_gn)
let out_offset_mv = (v(in_n) - v(in_p))*1e3
let replica_ua = @m.xdut.xmrep.msky130_fd_pr__nfet_01v8[id]*1e6
let cs_reference_ua = -@m.xdut.xmpref.msky130_fd_pr__pfet_01v8[id]*1e6
print rf_in_v in_p_v in_n_v out_offset_mv cg_gate_v cs_gate_v cs_nmos_gate_v ibias_v
print supply_ma block_ma cg_ma cs_ma cs_nmos_ma replica_ua cs_reference_ua

* saturation margin, |vds| minus |vdsat|
let margin_mcg = abs(@m.xdut.xmcg.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmcg.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mcsp = abs(@m.xdut.xmcsp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmcsp.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mcsp2 = abs(@m.xdut.xmcsp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmcsp2.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mcsn = abs(@m.xdut.xmcsn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmcsn.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mrep = abs(@m.xdut.xmrep.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmrep.msky130_fd_pr__nfet_01v8[vdsat])
let margin_msink = abs(@m.xdut.xmsink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmsink.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mbl = abs(@m.xdut.xmbl.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmbl.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mbm = abs(@m.xdut.xmbm.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmbm.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mp1 = abs(@m.xdut.xmp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmp1.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mp2 = abs(@m.xdut.xmp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmp2.msky130_fd_pr__pfet_01v8[vdsat])
print margin_mcg margin_mcsp margin_mcsp2 margin_mcsn margin_mrep margin_msink margin_mbl margin_mbm margin_mp1 margin_mp2
let margin_min_v = vecmin(margin_mcg)
foreach m margin_mcsp margin_mcsp2 margin_mcsn margin_mrep margin_msink margin_mbl margin_mbm margin_mp1 margin_mp2
  if $m < margin_min_v
    let margin_min_v = $m
  end
end
print margin_min_v
.endc
.end
