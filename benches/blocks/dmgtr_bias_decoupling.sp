DMGTR block driven by the bias block, two-tone IIP3 with and without ideal decoupling of the bias nodes
.param trim=4

* cases: no product, the products at their budget level (-46 dBc common mode at the auxiliary gates
* with ideal decoupling) and at the first cut's level, each without and with 1 nF on vaux, vcas_aux
* and vcm_main
.control
set case_names = ( none none_decoupled budget budget_decoupled measured measured_decoupled )
compose cm10 values 0 0 0.317e-3 0.317e-3 2e-3 2e-3
compose dm10 values 0 0 0.158e-3 0.158e-3 1e-3 1e-3
compose cm870 values 0 0 0.226e-3 0.226e-3 1.6e-3 1.6e-3
compose dm870 values 0 0 0.071e-3 0.071e-3 0.5e-3 0.5e-3
compose below_dbc values 0
compose decoupling values 0 1e-9 0 1e-9 0 1e-9
.endc

* trim pins through 100 ohm, all pulled low when vaux_control falls to 0 for the pass with the pair off
vaux_control trim_high 0 {supply}
etrim0 trim0_drive 0 trim_high 0 {trim-2*floor(trim/2)}
etrim1 trim1_drive 0 trim_high 0 {floor(trim/2)-2*floor(trim/4)}
etrim2 trim2_drive 0 trim_high 0 {floor(trim/4)}
rtrim0 trim0_drive trim0 100
rtrim1 trim1_drive trim1 100
rtrim2 trim2_drive trim2 100
ven en_drive 0 {supply}
ren en_drive en 100

xbias vdd vss en trim0 trim1 trim2 ibias_input itail ibias_buffer ibias_detector vaux vcas_aux vcm_main ingavar_bias

* receiving diodes of the other blocks
xload_input ibias_input ibias_input vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_buffer ibias_buffer ibias_buffer vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_detector ibias_detector ibias_detector vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.include benches/blocks/dmgtr_two_tone.spice
.control
let gain_none = improvement_none_decoupled - improvement_none
let gain_budget = improvement_budget_decoupled - improvement_budget
let gain_measured = improvement_measured_decoupled - improvement_measured
echo "decoupling_gain_none_db = $&gain_none"
echo "decoupling_gain_budget_db = $&gain_budget"
echo "decoupling_gain_measured_db = $&gain_measured"
.endc
.end
