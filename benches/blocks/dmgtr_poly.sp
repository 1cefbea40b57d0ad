DMGTR block, differential transconductance polynomial from a DC sweep
* reads the DMGTR core's devices by name, so the records run it on the schematic
.include build/cells/ingavar_dmgtr.spice
.param supply=1.8 vcm=1.30 vaux=0.643 vcas=1.408 hold=1.69

* supplies and bias
vsupply vdd 0 {supply}
vground vss 0 0
iref vdd itail 50u
vcm_main vcm_main 0 {vcm}
vaux vaux 0 {vaux}
vcas_aux vcas_aux 0 {vcas}

* outputs held near their operating point, so the hold currents carry the differential output current
vhold_p mid_p 0 {hold}
vhold_n mid_n 0 {hold}

* the coupling capacitors block DC, so the gates are forced around their bias
vdiff vd 0 0
bmain_p xdut.gate_main_p 0 v=v(vcm_main)+v(vd)/2
bmain_n xdut.gate_main_n 0 v=v(vcm_main)-v(vd)/2
baux_p xdut.gate_aux_p 0 v=v(vaux)+v(vd)/2
baux_n xdut.gate_aux_n 0 v=v(vaux)-v(vd)/2
vsource_p in_p 0 1.4
vsource_n in_n 0 1.4

* code 0
vshunt0 shunt_n0 0 {supply}
vshunt1 shunt_n1 0 {supply}
vshunt2 shunt_n2 0 {supply}
vshunt3 shunt_n3 0 {supply}
vshunt4 shunt_n4 0 {supply}
vshunt5 shunt_n5 0 {supply}
vshunt6 shunt_n6 0 {supply}
vshunt7 shunt_n7 0 {supply}
vshunt8 shunt_n8 0 {supply}
vshunt9 shunt_n9 0 {supply}
vshunt10 shunt_n10 0 {supply}
vshunt11 shunt_n11 0 {supply}

xdut vdd vss in_p in_n mid_p mid_n vaux vcas_aux vcm_main itail
+ shunt_n0 shunt_n1 shunt_n2 shunt_n3 shunt_n4 shunt_n5 shunt_n6 shunt_n7 shunt_n8 shunt_n9 shunt_n10 shunt_n11
+ ingavar_dmgtr

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let pass = 0
set mode = on

* the second pass pulls vaux to vss, as trim code 0 does
while pass < 2
  op
  let aux_ua = 1e6*@m.xdut.xm5.msky130_fd_pr__nfet_01v8[id]
  let tail_ma = 1e3*@m.xdut.xm3.msky130_fd_pr__nfet_01v8[id]
  echo poly aux $mode aux_ua $&aux_ua tail_ma $&tail_ma
  dc vdiff -0.2 0.2 0.002
  wrdata dmgtr_poly_{$mode}.dat i(vhold_n) i(vhold_p)

  * odd part at 30, 60 and 90 mV solved for g1, g3 and g5
  let current = i(vhold_p) - i(vhold_n)
  let a = (current[115] - current[85])/0.06
  let b = (current[130] - current[70])/0.12
  let c = (current[145] - current[55])/0.18
  let y = ((c - a) - 8*(b - a)/3)/40
  let x = (b - a)/3 - 5*y
  let g1_ms = 1e3*(a - x - y)
  let g3 = x/0.03^2
  let g5 = y/0.03^4
  let iip3_v = sqrt(4/3*abs(g1_ms/1e3/g3))
  echo poly aux $mode g1_ms $&g1_ms g3 $&g3 g5 $&g5 iip3_v $&iip3_v
  echo "g1_ms_aux_$mode = $&g1_ms"
  echo "g3_aux_$mode = $&g3"

  alter vaux dc=0
  set mode = off
  let pass = pass + 1
end
.endc
.end
