* DMGTR block two-tone run, shared by the dmgtr_* two-tone benches
* The including deck supplies vaux, vcas_aux, vcm_main and itail, with a source vaux_control whose dc
* value of 0 turns the auxiliary pair off. A control block placed before the include composes the
* cases: a list case_names, and one vector each for cm10, dm10, cm870, dm870 (source amplitude,
* common mode and half the difference in_n - in_p, volts), below_dbc (0, or how far below each tone
* to set both common-mode products at the auxiliary gates) and decoupling (ideal capacitance on each
* bias node, 0 for none). compose reads a minus sign between values as a subtraction, so every
* entry is positive.
.param supply=1.8 tone=0.045

* supplies
vsupply vdd 0 {supply}
vground vss 0 0

* two tones of equal amplitude at 430 and 440 MHz, 200 ohm per side
* tone sets the source amplitude per side, about 80 mV differential per tone at the input
vtone1_p source1_p 0 dc 1.4 sin(0 {tone} 430e6)
vtone2_p source_p source1_p dc 0 sin(0 {tone} 440e6)
vtone1_n source1_n 0 dc 1.4 sin(0 {-tone} 430e6)
vtone2_n source_n source1_n dc 0 sin(0 {-tone} 440e6)

* second-order products at 10 MHz and 870 MHz, set per case
vim2_p source_p im2_p dc 0 sin(0 0 10e6 0 0 90)
vim2b_p im2_p im2b_p dc 0 sin(0 0 870e6 0 0 270)
rsource_p im2b_p in_p 200
vim2_n source_n im2_n dc 0 sin(0 0 10e6 0 0 90)
vim2b_n im2_n im2b_n dc 0 sin(0 0 870e6 0 0 270)
rsource_n im2b_n in_n 200

* ideal decoupling of the bias nodes, off unless a case sets it
cdecouple_vaux vaux 0 1e-18
cdecouple_vcas vcas_aux 0 1e-18
cdecouple_vcm vcm_main 0 1e-18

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

* buffer follower gates and wiring
xfollower_p mid_p vss sky130_fd_pr__cap_mim_m3_1 W=5.25 L=5.25
xfollower_n mid_n vss sky130_fd_pr__cap_mim_m3_1 W=5.25 L=5.25
cwire_load_p mid_p vss 20f
cwire_load_n mid_n vss 20f

.control
set num_threads=1
setplot const
save v(mid_p) v(mid_n) v(in_p) v(in_n) v(xdut.gate_aux_p) v(xdut.gate_aux_n) v(xdut.gate_main_p) v(xdut.gate_main_n)
let vaux_level = @vaux_control[dc]
let transfer10 = 0
let transfer870 = 0

let k = 0
foreach name $case_names

  * a single case composes scalars, which cannot be indexed
  foreach field cm10 dm10 cm870 dm870 below_dbc decoupling
    if length($field) > 1
      let {$field}_now = {$field}[k]
    else
      let {$field}_now = $field
    end
  end

  let capacitance = decoupling_now + 1e-18
  alter cdecouple_vaux $&capacitance
  alter cdecouple_vcas $&capacitance
  alter cdecouple_vcm $&capacitance

  * scale both common-mode products to the target level at the auxiliary gates
  let cm10_amp = cm10_now
  let cm870_amp = cm870_now
  if below_dbc_now > 0
    let cm10_amp = 10^(-below_dbc_now/20)/transfer10
    let cm870_amp = 10^(-below_dbc_now/20)/transfer870
  end
  let p10 = cm10_amp - dm10_now
  let n10 = cm10_amp + dm10_now
  let p870 = cm870_amp - dm870_now
  let n870 = cm870_amp + dm870_now
  alter @vim2_p[sin] = [ 0 $&p10 10e6 0 0 90 ]
  alter @vim2_n[sin] = [ 0 $&n10 10e6 0 0 90 ]
  alter @vim2b_p[sin] = [ 0 $&p870 870e6 0 0 270 ]
  alter @vim2b_n[sin] = [ 0 $&n870 870e6 0 0 270 ]

  * the second pass pulls vaux_control to 0, as trim code 0 does
  let pass = 0
  while pass < 2
    if pass = 0
      alter vaux_control dc=$&vaux_level
      set mode = on
    else
      alter vaux_control dc=0
      set mode = off
    end
    tran 5p 200n 100n 15p
    linearize v(mid_p) v(mid_n) v(in_p) v(in_n) v(xdut.gate_aux_p) v(xdut.gate_aux_n) v(xdut.gate_main_p) v(xdut.gate_main_n)

    * single-bin DFT over the 100 ns window, 20000 uniform points
    let t = time[0,19999]
    let out = v(mid_p)[0,19999] - v(mid_n)[0,19999]
    let inp = v(in_p)[0,19999] - v(in_n)[0,19999]
    let gate_dm = (v(xdut.gate_aux_p)[0,19999] - v(xdut.gate_aux_n)[0,19999])/2
    let gate_cm = (v(xdut.gate_aux_p)[0,19999] + v(xdut.gate_aux_n)[0,19999])/2
    let main_dm = (v(xdut.gate_main_p)[0,19999] - v(xdut.gate_main_n)[0,19999])/2
    let w10 = 2*pi*10e6*t
    let w420 = 2*pi*420e6*t
    let w430 = 2*pi*430e6*t
    let w440 = 2*pi*440e6*t
    let w450 = 2*pi*450e6*t
    let w870 = 2*pi*870e6*t
    let in430 = 2*sqrt(mean(inp*cos(w430))^2 + mean(inp*sin(w430))^2)
    let in440 = 2*sqrt(mean(inp*cos(w440))^2 + mean(inp*sin(w440))^2)
    let out420 = 2*sqrt(mean(out*cos(w420))^2 + mean(out*sin(w420))^2)
    let out430 = 2*sqrt(mean(out*cos(w430))^2 + mean(out*sin(w430))^2)
    let out440 = 2*sqrt(mean(out*cos(w440))^2 + mean(out*sin(w440))^2)
    let out450 = 2*sqrt(mean(out*cos(w450))^2 + mean(out*sin(w450))^2)
    let gate_tone = 2*sqrt(mean(gate_dm*cos(w430))^2 + mean(gate_dm*sin(w430))^2)
    let gate_cm10 = 2*sqrt(mean(gate_cm*cos(w10))^2 + mean(gate_cm*sin(w10))^2)
    let gate_cm870 = 2*sqrt(mean(gate_cm*cos(w870))^2 + mean(gate_cm*sin(w870))^2)
    let aux_phasor = mean(gate_dm*cos(w430)) - j(mean(gate_dm*sin(w430)))
    let main_phasor = mean(main_dm*cos(w430)) - j(mean(main_dm*sin(w430)))
    let gate_phase_deg = 180/pi*ph(aux_phasor/main_phasor)
    let input = (in430 + in440)/2
    let fundamental = (out430 + out440)/2
    let im3 = max(out420, out450)
    let gain_db = db(fundamental/input)
    let im3_dbc = db(im3/fundamental)
    let iip3_v = input*sqrt(fundamental/im3)
    let iip3_dbv = db(iip3_v)
    let cm10_dbc = db(gate_cm10/gate_tone + 1e-12)
    let cm870_dbc = db(gate_cm870/gate_tone + 1e-12)
    echo iip3 $name aux $mode input_v $&input gain_db $&gain_db im3_dbc $&im3_dbc iip3_dbv $&iip3_dbv gate_cm10_dbc $&cm10_dbc gate_cm870_dbc $&cm870_dbc gate_phase_deg $&gate_phase_deg

    set iip3_now = "$&iip3_dbv"
    set gate_tone_now = "$&gate_tone"
    set gate_cm10_now = "$&gate_cm10"
    set gate_cm870_now = "$&gate_cm870"
    set cm10_dbc_now = "$&cm10_dbc"
    set cm870_dbc_now = "$&cm870_dbc"
    set phase_now = "$&gate_phase_deg"

    * bookkeeping lives in the const plot, so it survives the next analysis
    setplot const
    destroy all

    * gate level per volt of source common mode, kept for the cases that ask for a level
    if pass = 0
      let iip3_on = $iip3_now
      if cm10_amp > 0
        let transfer10 = $gate_cm10_now/$gate_tone_now/cm10_amp
      end
      if cm870_amp > 0
        let transfer870 = $gate_cm870_now/$gate_tone_now/cm870_amp
      end
      let on_cm10_dbc = $cm10_dbc_now
      let on_cm870_dbc = $cm870_dbc_now
      let on_phase_deg = $phase_now
    end
    let pass = pass + 1
  end

  let improvement = iip3_on - $iip3_now
  let improvement_{$name} = improvement
  echo improvement_{$name}_db = $&improvement
  if k = 0
    echo gate_phase_deg = $&on_phase_deg
  end
  if below_dbc_now > 0
    echo gate_cm10_{$name}_dbc = $&on_cm10_dbc
    echo gate_cm870_{$name}_dbc = $&on_cm870_dbc
  end
  let k = k + 1
end
rusage time
.endc
