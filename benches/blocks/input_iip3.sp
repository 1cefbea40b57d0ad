ingavar_input block bench, two-tone IIP3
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
let source_sin = @vtone1[sin]
let tone_emf = source_sin[1]
save in_p in_n rf_in
tran 10p 200n 100n 15p
linearize in_p in_n rf_in

* one 100 ns period from 100 ns, end points weighted by half
let y = v(in_p) - v(in_n)
let x = v(rf_in)
let intervals = length(y) - 1
let weight = unitvec(length(y))
let weight[0] = 0.5
let weight[intervals] = 0.5
let scale = 2*length(y)/intervals

let tone_freq = vector(4)
let tone_freq[0] = 420e6
let tone_freq[1] = 430e6
let tone_freq[2] = 440e6
let tone_freq[3] = 450e6
let amp_out = vector(4)
let amp_in = vector(4)
let k = 0
while k < 4
  let arg = 2*pi*tone_freq[k]*time
  let cy = scale*mean(weight*y*cos(arg))
  let sy = scale*mean(weight*y*sin(arg))
  let cx = scale*mean(weight*x*cos(arg))
  let sx = scale*mean(weight*x*sin(arg))
  let amp_out[k] = sqrt(cy^2 + sy^2)
  let amp_in[k] = sqrt(cx^2 + sx^2)
  let k = k + 1
end

let fund = (amp_out[1] + amp_out[2])/2
let im3 = (amp_out[0] + amp_out[3])/2
let im3_dbc = 20*log10(im3/fund)
let im3_low_dbc = 20*log10(amp_out[0]/amp_out[1])
let im3_high_dbc = 20*log10(amp_out[3]/amp_out[2])
let tone_dbm = 10*log10(tone_emf^2/(8*50)/1e-3)
let iip3_dbm = tone_dbm - im3_dbc/2
let tone_gain_db = 20*log10(fund/((amp_in[1] + amp_in[2])/2))
print tone_dbm im3_low_dbc im3_high_dbc im3_dbc iip3_dbm tone_gain_db
.endc
.end
