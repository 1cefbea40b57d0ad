ingavar_input block bench, second-order products on each output and their common part
.include build/cells/ingavar_input.spice
.include benches/package.spice

* each tone -30 dBm available from 50 ohm, so 20 mV of EMF
.param tone_dbm=-30
.param tone_emf={sqrt(8*50*1e-3*10**(tone_dbm/10))}

* board supply through the package
vsupply supply 0 {vdd}
xpackage_supply supply vdd vss package_supply
ibias vdd ibias 50u
ven en 0 {vdd}

* 50 ohm port through the off-chip coupling capacitor
vtone1 src1 0 dc 0 sin(0 {tone_emf} 430meg 0 0 0)
vtone2 src src1 dc 0 sin(0 {tone_emf} 440meg 0 0 0)
rsrc src port 50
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
save in_p in_n

* products in dBc against the per-tone fundamental on one side, half the differential
foreach celsius -40 27 85
  option temp=$celsius
  tran 10p 200n 100n 15p
  linearize in_p in_n

  * one 100 ns period from 100 ns, end points weighted by half
  let intervals = length(time) - 1
  let weight = unitvec(length(time))
  let weight[0] = 0.5
  let weight[intervals] = 0.5
  let scale = 2*length(time)/intervals

  let differential = v(in_p) - v(in_n)
  let common = (v(in_p) + v(in_n))/2
  let arg1 = 2*pi*430e6*time
  let arg2 = 2*pi*440e6*time
  let tone1 = scale*sqrt(mean(weight*differential*cos(arg1))^2 + mean(weight*differential*sin(arg1))^2)
  let tone2 = scale*sqrt(mean(weight*differential*cos(arg2))^2 + mean(weight*differential*sin(arg2))^2)
  let fund = (tone1 + tone2)/4

  let low = 2*pi*10e6*time
  let high = 2*pi*870e6*time
  let p_10m = scale*sqrt(mean(weight*v(in_p)*cos(low))^2 + mean(weight*v(in_p)*sin(low))^2)
  let n_10m = scale*sqrt(mean(weight*v(in_n)*cos(low))^2 + mean(weight*v(in_n)*sin(low))^2)
  let cm_10m = scale*sqrt(mean(weight*common*cos(low))^2 + mean(weight*common*sin(low))^2)
  let p_870m = scale*sqrt(mean(weight*v(in_p)*cos(high))^2 + mean(weight*v(in_p)*sin(high))^2)
  let n_870m = scale*sqrt(mean(weight*v(in_n)*cos(high))^2 + mean(weight*v(in_n)*sin(high))^2)
  let cm_870m = scale*sqrt(mean(weight*common*cos(high))^2 + mean(weight*common*sin(high))^2)

  set suffix = $celsius
  if $celsius < 0
    set suffix = m40
  end
  let db_p_10m = 20*log10(p_10m/fund)
  let db_n_10m = 20*log10(n_10m/fund)
  let db_cm_10m = 20*log10(cm_10m/fund)
  let db_p_870m = 20*log10(p_870m/fund)
  let db_n_870m = 20*log10(n_870m/fund)
  let db_cm_870m = 20*log10(cm_870m/fund)
  echo "im2_p_10m_dbc_$suffix = $&db_p_10m"
  echo "im2_n_10m_dbc_$suffix = $&db_n_10m"
  echo "im2_cm_10m_dbc_$suffix = $&db_cm_10m"
  echo "im2_p_870m_dbc_$suffix = $&db_p_870m"
  echo "im2_n_870m_dbc_$suffix = $&db_n_870m"
  echo "im2_cm_870m_dbc_$suffix = $&db_cm_870m"
end
.endc
.end
