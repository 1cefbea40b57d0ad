ingavar_input block bench, noise figure and contributions
.include build/cells/ingavar_input.spice
.include benches/package.spice

* KLU gives wrong .noise results, so the sparse solver is forced
.options sparse

* board supply through the package
vsupply supply 0 {vdd}
xpackage_supply supply vdd vss package_supply
ibias vdd ibias 50u
ven en 0 {vdd}

* source resistor held at 290 K, where noise figure is defined
vsrc src 0 dc 0 ac 1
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
noise v(in_p,in_n) vsrc lin 1 433.92meg 433.92meg 1
setplot noise1

let nf_db = 20*log10(onoise_spectrum/onoise_rsrc)
print nf_db

* contributions as F - 1, referred to the source at 290 K
let f1_mcg = (onoise.m.xdut.xmcg.msky130_fd_pr__nfet_01v8/onoise_rsrc)^2
let f1_mcsp = (onoise.m.xdut.xmcsp.msky130_fd_pr__pfet_01v8/onoise_rsrc)^2
let f1_mcsp2 = (onoise.m.xdut.xmcsp2.msky130_fd_pr__pfet_01v8/onoise_rsrc)^2
let f1_mcsp3 = (onoise.m.xdut.xmcsp3.msky130_fd_pr__pfet_01v8/onoise_rsrc)^2
let f1_mcsp4 = (onoise.m.xdut.xmcsp4.msky130_fd_pr__pfet_01v8/onoise_rsrc)^2
let f1_mcsn = (onoise.m.xdut.xmcsn.msky130_fd_pr__nfet_01v8/onoise_rsrc)^2
let f1_moffn = (onoise.m.xdut.xmoffn.msky130_fd_pr__nfet_01v8/onoise_rsrc)^2
let f1_mrep = (onoise.m.xdut.xmrep.msky130_fd_pr__nfet_01v8/onoise_rsrc)^2
let f1_msink = (onoise.m.xdut.xmsink.msky130_fd_pr__nfet_01v8/onoise_rsrc)^2
let f1_mbl = (onoise.m.xdut.xmbl.msky130_fd_pr__nfet_01v8/onoise_rsrc)^2
let f1_mbm = (onoise.m.xdut.xmbm.msky130_fd_pr__nfet_01v8/onoise_rsrc)^2
let f1_mp1 = (onoise.m.xdut.xmp1.msky130_fd_pr__pfet_01v8/onoise_rsrc)^2
let f1_mp2 = (onoise.m.xdut.xmp2.msky130_fd_pr__pfet_01v8/onoise_rsrc)^2
let f1_mpref = (onoise.m.xdut.xmpref.msky130_fd_pr__pfet_01v8/onoise_rsrc)^2
let f1_minvp = (onoise.m.xdut.xminvp.msky130_fd_pr__pfet_01v8/onoise_rsrc)^2
let f1_minvn = (onoise.m.xdut.xminvn.msky130_fd_pr__nfet_01v8/onoise_rsrc)^2
let f1_moffp = (onoise.m.xdut.xmoffp.msky130_fd_pr__pfet_01v8/onoise_rsrc)^2
let f1_moffb = (onoise.m.xdut.xmoffb.msky130_fd_pr__nfet_01v8/onoise_rsrc)^2
let f1_moffg = (onoise.m.xdut.xmoffg.msky130_fd_pr__nfet_01v8/onoise_rsrc)^2
let f1_moffq = (onoise.m.xdut.xmoffq.msky130_fd_pr__pfet_01v8/onoise_rsrc)^2
let f1_rlcg = (onoise_r.xdut.xrlcg.rbody^2 + onoise_r.xdut.xrlcg.rhead^2)/onoise_rsrc^2
let f1_rlcs = (onoise_r.xdut.xrlcs.rbody^2 + onoise_r.xdut.xrlcs.rhead^2)/onoise_rsrc^2
let f1_rbn = (onoise_r.xdut.xrbn.rbody^2 + onoise_r.xdut.xrbn.rhead^2)/onoise_rsrc^2
let f1_rsense = (onoise_r.xdut.xrsense.rbody^2 + onoise_r.xdut.xrsense.rhead^2)/onoise_rsrc^2
let f1_rsink1 = (onoise_r.xdut.xrsink1.rbody^2 + onoise_r.xdut.xrsink1.rhead^2)/onoise_rsrc^2
let f1_rsink2 = (onoise_r.xdut.xrsink2.rbody^2 + onoise_r.xdut.xrsink2.rhead^2)/onoise_rsrc^2
let f1_rsink3 = (onoise_r.xdut.xrsink3.rbody^2 + onoise_r.xdut.xrsink3.rhead^2)/onoise_rsrc^2
let f1_rsink4 = (onoise_r.xdut.xrsink4.rbody^2 + onoise_r.xdut.xrsink4.rhead^2)/onoise_rsrc^2
let f1_rsink5 = (onoise_r.xdut.xrsink5.rbody^2 + onoise_r.xdut.xrsink5.rhead^2)/onoise_rsrc^2
let f1_rbp = (onoise_r.xdut.xrbp.rbody^2 + onoise_r.xdut.xrbp.rhead^2)/onoise_rsrc^2
let f1_rrep1 = (onoise_r.xdut.xrrep1.rbody^2 + onoise_r.xdut.xrrep1.rhead^2)/onoise_rsrc^2
let f1_rrep2 = (onoise_r.xdut.xrrep2.rbody^2 + onoise_r.xdut.xrrep2.rhead^2)/onoise_rsrc^2
let f1_rrep3 = (onoise_r.xdut.xrrep3.rbody^2 + onoise_r.xdut.xrrep3.rhead^2)/onoise_rsrc^2
let f1_rrep4 = (onoise_r.xdut.xrrep4.rbody^2 + onoise_r.xdut.xrrep4.rhead^2)/onoise_rsrc^2
let f1_rrep5 = (onoise_r.xdut.xrrep5.rbody^2 + onoise_r.xdut.xrrep5.rhead^2)/onoise_rsrc^2
let f1_rsink = f1_rsink1 + f1_rsink2 + f1_rsink3 + f1_rsink4 + f1_rsink5
let f1_rrep = f1_rrep1 + f1_rrep2 + f1_rrep3 + f1_rrep4 + f1_rrep5
let f1_listed = f1_mcg + f1_mcsp + f1_mcsp2 + f1_mcsp3 + f1_mcsp4 + f1_mcsn + f1_moffn + f1_rbn + f1_rsense + f1_mrep + f1_msink + f1_mbl + f1_mbm + f1_mp1 + f1_mp2 + f1_mpref + f1_minvp + f1_minvn + f1_moffp + f1_moffb + f1_moffg + f1_moffq + f1_rlcg + f1_rlcs + f1_rsink + f1_rbp + f1_rrep
print f1_mcsp f1_mcsp2 f1_mcsp3 f1_mcsp4 f1_mcsn f1_rbn f1_rsense f1_moffn f1_mcg f1_rlcg f1_rlcs f1_rsink f1_rbp f1_rrep f1_mrep f1_msink f1_mbl f1_mbm f1_mp1 f1_mp2 f1_mpref
print f1_minvp f1_minvn f1_moffp f1_moffb f1_moffg f1_moffq
let f1_total = (onoise_spectrum/onoise_rsrc)^2 - 1
print f1_listed f1_total
.endc
.end
