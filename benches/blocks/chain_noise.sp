Chain noise at code 0 and 433.92 MHz, every device's output noise, source at 290 K
* reads the DMGTR core's devices by name, so the records run it on the schematic

.include chain/ingavar.spice
.include build/logic/ingavar_logic_gates.spice
.include benches/board.spice
.include benches/static_pins.spice

* KLU gives wrong .noise results, so the sparse solver is forced
.options sparse
.param vdd=1.8 code=0 trim=4
vsource rf_src 0 dc 0 ac 1
vstrobe strobe_drive 0 0

.control
set num_threads=1
ac lin 1 433.92e6 433.92e6
let gain = mag(v(out_p) - v(out_n))
set gain_now = "$&gain"
noise v(out_p, out_n) vsource lin 1 433.92e6 433.92e6 1
setplot noise1

* the 50 ohm source's output noise at 290 K, from the gain, as the noise bench takes it
let source_part = 4*1.380649e-23*290*50*$gain_now^2
let nf_db = 10*log10(onoise_spectrum^2/source_part)
echo "gain = $gain_now"
echo "nf_db = $&nf_db"
echo "source_part = $&source_part"

* contributions as F - 1 against the source at 290 K
let f1_cs_nmos = (onoise.m.xdut.xinput.xmcsn.msky130_fd_pr__nfet_01v8^2)/source_part
echo "f1_cs_nmos = $&f1_cs_nmos"
let f1_cs_pmos = (onoise.m.xdut.xinput.xmcsp.msky130_fd_pr__pfet_01v8^2 + onoise.m.xdut.xinput.xmcsp2.msky130_fd_pr__pfet_01v8^2 + onoise.m.xdut.xinput.xmcsp3.msky130_fd_pr__pfet_01v8^2 + onoise.m.xdut.xinput.xmcsp4.msky130_fd_pr__pfet_01v8^2)/source_part
echo "f1_cs_pmos = $&f1_cs_pmos"
let f1_cg = (onoise.m.xdut.xinput.xmcg.msky130_fd_pr__nfet_01v8^2)/source_part
echo "f1_cg = $&f1_cg"
let f1_main_pair = (onoise.m.xdut.xdmgtr.xm1.msky130_fd_pr__nfet_01v8^2 + onoise.m.xdut.xdmgtr.xm2.msky130_fd_pr__nfet_01v8^2)/source_part
echo "f1_main_pair = $&f1_main_pair"
let f1_aux_pair = (onoise.m.xdut.xdmgtr.xm5.msky130_fd_pr__nfet_01v8^2 + onoise.m.xdut.xdmgtr.xm6.msky130_fd_pr__nfet_01v8^2)/source_part
echo "f1_aux_pair = $&f1_aux_pair"
let f1_aux_cascode = (onoise.m.xdut.xdmgtr.xm7.msky130_fd_pr__nfet_01v8^2 + onoise.m.xdut.xdmgtr.xm8.msky130_fd_pr__nfet_01v8^2)/source_part
echo "f1_aux_cascode = $&f1_aux_cascode"
let f1_tail = (onoise.m.xdut.xdmgtr.xm3.msky130_fd_pr__nfet_01v8^2 + onoise.m.xdut.xdmgtr.xm4.msky130_fd_pr__nfet_01v8^2)/source_part
echo "f1_tail = $&f1_tail"
let f1_dmgtr_loads = (onoise_r.xdut.xdmgtr.xr1.rbody^2 + onoise_r.xdut.xdmgtr.xr1.rhead^2 + onoise_r.xdut.xdmgtr.xr2.rbody^2 + onoise_r.xdut.xdmgtr.xr2.rhead^2)/source_part
echo "f1_dmgtr_loads = $&f1_dmgtr_loads"
let f1_main_gate_resistors = (onoise_r.xdut.xdmgtr.xr3.rbody^2 + onoise_r.xdut.xdmgtr.xr3.rhead^2 + onoise_r.xdut.xdmgtr.xr4.rbody^2 + onoise_r.xdut.xdmgtr.xr4.rhead^2)/source_part
echo "f1_main_gate_resistors = $&f1_main_gate_resistors"
let f1_aux_gate_resistors = (onoise_r.xdut.xdmgtr.xr5.rbody^2 + onoise_r.xdut.xdmgtr.xr5.rhead^2 + onoise_r.xdut.xdmgtr.xr6.rbody^2 + onoise_r.xdut.xdmgtr.xr6.rhead^2)/source_part
echo "f1_aux_gate_resistors = $&f1_aux_gate_resistors"
let f1_followers = (onoise.m.xdut.xbuffer.xm5.msky130_fd_pr__nfet_01v8^2 + onoise.m.xdut.xbuffer.xm8.msky130_fd_pr__nfet_01v8^2)/source_part
echo "f1_followers = $&f1_followers"
let f1_follower_sinks = (onoise.m.xdut.xbuffer.xm6.msky130_fd_pr__nfet_01v8^2 + onoise.m.xdut.xbuffer.xm9.msky130_fd_pr__nfet_01v8^2)/source_part
echo "f1_follower_sinks = $&f1_follower_sinks"

* every device, as output noise density, into a file beside the log
print all > contributions.txt
rusage time
.endc
.end
