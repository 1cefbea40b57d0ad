DMGTR block, operating point and gain per code at 433.92 MHz
* reads the DMGTR core's devices by name, so the records run it on the schematic
.include build/cells/ingavar_dmgtr.spice
.param vdd=1.8 vcm=1.30 vaux=0.643 vcas=1.408

* supplies and bias
vsupply vdd 0 {vdd}
vground vss 0 0
iref vdd itail 50u
vcm_main vcm_main 0 {vcm}
vaux vaux 0 {vaux}
vcas_aux vcas_aux 0 {vcas}

* input stage drains, 200 ohm per side
vsource_p source_p 0 dc 1.4 ac 0.5
vsource_n source_n 0 dc 1.4 ac 0.5 180
rsource_p source_p in_p 200
rsource_n source_n in_n 200

* gain code, all segments off
vshunt0 shunt_n0 0 {vdd}
vshunt1 shunt_n1 0 {vdd}
vshunt2 shunt_n2 0 {vdd}
vshunt3 shunt_n3 0 {vdd}
vshunt4 shunt_n4 0 {vdd}
vshunt5 shunt_n5 0 {vdd}
vshunt6 shunt_n6 0 {vdd}
vshunt7 shunt_n7 0 {vdd}
vshunt8 shunt_n8 0 {vdd}
vshunt9 shunt_n9 0 {vdd}
vshunt10 shunt_n10 0 {vdd}
vshunt11 shunt_n11 0 {vdd}

xdut vdd vss in_p in_n mid_p mid_n vaux vcas_aux vcm_main itail
+ shunt_n0 shunt_n1 shunt_n2 shunt_n3 shunt_n4 shunt_n5 shunt_n6 shunt_n7 shunt_n8 shunt_n9 shunt_n10 shunt_n11
+ ingavar_dmgtr

* buffer follower gates and wiring
xfollower_p mid_p vss sky130_fd_pr__cap_mim_m3_1 W=5.25 L=5.25
xfollower_n mid_n vss sky130_fd_pr__cap_mim_m3_1 W=5.25 L=5.25
cwire_load_p mid_p vss 20f
cwire_load_n mid_n vss 20f

* test current into the outputs, zero except for the load measurement
itest mid_p mid_n dc 0 ac 0

.control
set num_threads=1

* operating point
op
let supply_ma = -1000*i(vsupply)
let tail_ma = 1000*@m.xdut.xm3.msky130_fd_pr__nfet_01v8[id]
let tail_margin = @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let tail_vdsat = @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let main_gm_ms = 1000*@m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm]
let main_ua = 1e6*@m.xdut.xm1.msky130_fd_pr__nfet_01v8[id]
let aux_ua = 1e6*@m.xdut.xm5.msky130_fd_pr__nfet_01v8[id]
let aux_gm_ms = 1000*@m.xdut.xm5.msky130_fd_pr__nfet_01v8[gm]
let mid_p_dc = v(mid_p)
let mid_n_dc = v(mid_n)
let tail_dc = v(xdut.tail)
let aux_drain_dc = v(xdut.aux_drain_p)
echo op mid_p $&mid_p_dc mid_n $&mid_n_dc tail $&tail_dc aux_drain $&aux_drain_dc
echo op supply_ma $&supply_ma tail_ma $&tail_ma tail_vdsat $&tail_vdsat tail_margin $&tail_margin
echo op main_ua $&main_ua main_gm_ms $&main_gm_ms aux_ua $&aux_ua aux_gm_ms $&aux_gm_ms
let high = v(vdd)
set high = "$&high"

* gain at every code
* loop counters live in the const plot, so they survive each new analysis
setplot const
let code = 0
set previous = 0
while code < 13
  let k = 0
  while k < 12
    if k < code
      alter vshunt$&k dc=0
    else
      alter vshunt$&k dc=$high
    end
    let k = k + 1
  end
  ac lin 1 433.92e6 433.92e6
  let gain = (v(mid_p)-v(mid_n))/(v(in_p)-v(in_n))
  let gain_db = db(gain)
  let phase_deg = 180/pi*ph(gain)
  let source_db = db(v(mid_p)-v(mid_n))
  let step_db = $previous - gain_db
  if code = 0
    echo code 0 gain_db $&gain_db phase_deg $&phase_deg source_gain_db $&source_db
    let main_db = db((v(xdut.gate_main_p)-v(xdut.gate_main_n))/(v(in_p)-v(in_n)))
    let aux_db = db((v(xdut.gate_aux_p)-v(xdut.gate_aux_n))/(v(in_p)-v(in_n)))
    let input_admittance = (v(source_p)-v(in_p))/200/v(in_p)
    let input_ohm = 1/real(input_admittance)
    let input_ff = 1e15*imag(input_admittance)/(2*pi*433.92e6)
    echo coupling main_db $&main_db aux_db $&aux_db input_ohm $&input_ohm input_ff $&input_ff
  else
    echo code $&code gain_db $&gain_db phase_deg $&phase_deg source_gain_db $&source_db step_db $&step_db
  end
  set previous = "$&gain_db"
  let code = code + 1
end

* effective load and capacitance per side at code 0
setplot const
let k = 0
while k < 12
  alter vshunt$&k dc=$high
  let k = k + 1
end
alter vsource_p ac=0
alter vsource_n ac=0
alter itest ac=1
ac lin 1 433.92e6 433.92e6
let side_admittance = -2/(v(mid_p)-v(mid_n))
let load_ohm = 1/real(side_admittance)
let mid_ff = 1e15*imag(side_admittance)/(2*pi*433.92e6)
echo load code 0 load_ohm $&load_ohm mid_cap_ff $&mid_ff

* coupling time constants, from the bias sources to the gates
alter itest ac=0
alter vcm_main ac=1
ac dec 200 1e6 1e9
meas ac main_corner when vdb(xdut.gate_main_p)=-3.0103
let main_tau_ns = 1e9/(2*pi*main_corner)
echo coupling main_tau_ns $&main_tau_ns
alter vcm_main ac=0
alter vaux ac=1
ac dec 200 1e6 1e9
meas ac aux_corner when vdb(xdut.gate_aux_p)=-3.0103
let aux_tau_ns = 1e9/(2*pi*aux_corner)
echo coupling aux_tau_ns $&aux_tau_ns
.endc
.end
