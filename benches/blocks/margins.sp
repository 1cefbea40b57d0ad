Saturation margin of every chain sink and tail, normal mode at code 0
* reads the DMGTR core's devices by name, so the records run it on the schematic

.include chain/ingavar.spice
.include build/logic/ingavar_logic_gates.spice
.include benches/board.spice
.include benches/static_pins.spice

.param vdd=1.8 code=0 trim=4
vsource rf_src 0 dc 0
vstrobe strobe_drive 0 0

.control
op
let margin_dmgtr_tail = @m.xdut.xdmgtr.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xdmgtr.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let margin_buffer_sink_p = @m.xdut.xbuffer.xm6.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbuffer.xm6.msky130_fd_pr__nfet_01v8[vdsat]
let margin_buffer_sink_n = @m.xdut.xbuffer.xm9.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbuffer.xm9.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_dmgtr_tail = @m.xdut.xdmgtr.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_buffer_sink = @m.xdut.xbuffer.xm6.msky130_fd_pr__nfet_01v8[vdsat]
let rf_in_v = v(rf_in)
let mid_p_v = v(xdut.mid_p)
let out_p_v = v(out_p)
print margin_dmgtr_tail margin_buffer_sink_p margin_buffer_sink_n vdsat_dmgtr_tail vdsat_buffer_sink rf_in_v mid_p_v out_p_v
.endc
.end
