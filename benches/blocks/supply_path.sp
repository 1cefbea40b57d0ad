Ingavar supply ripple at the input stage outputs and the auxiliary gates

.include chain/ingavar.spice
.include build/logic/ingavar_logic_gates.spice
.include benches/board.spice
.include benches/static_pins.spice

* code 0 at the trim code that the search holds at tt
.param vdd=1.8 code=0 trim=6
vsource rf_src 0 0
vstrobe strobe_drive 0 0

* one volt of ripple on the board supply, each node taken against the die's vss
.control
set num_threads=1
alter vsupply acmag=1
op
ac lin 87 10e6 870e6

let ripple = v(vdd) - v(vss)
let in_n_over_vdd = mag((v(xdut.in_n) - v(vss))/ripple)
let in_p_over_vdd = mag((v(xdut.in_p) - v(vss))/ripple)
let aux_common = (v(xdut.xdmgtr.gate_aux_p) + v(xdut.xdmgtr.gate_aux_n))/2 - v(vss)
let aux_over_vdd = mag(aux_common/ripple)
let vaux_over_vdd = mag((v(xdut.vaux) - v(vss))/ripple)

meas ac in_n_10mhz find in_n_over_vdd at=10e6
meas ac in_p_10mhz find in_p_over_vdd at=10e6
meas ac aux_common_10mhz find aux_over_vdd at=10e6
meas ac vaux_10mhz find vaux_over_vdd at=10e6
meas ac in_n_870mhz find in_n_over_vdd at=870e6
meas ac in_p_870mhz find in_p_over_vdd at=870e6
meas ac aux_common_870mhz find aux_over_vdd at=870e6
meas ac vaux_870mhz find vaux_over_vdd at=870e6
rusage time
.endc
.end
