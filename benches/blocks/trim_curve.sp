Chain IIP3 at code 0 for every trim code, tt, two tones of -30 dBm at 430 and 440 MHz

.include chain/ingavar.spice
.include build/logic/ingavar_logic_gates.spice
.include benches/board.spice
.include benches/static_pins.spice

* the logic acts at the operating point here, so its synthesised cells stand in for the co-simulation
* each tone has 20 mV of EMF, -30 dBm available from the 50 ohm source
.param vdd=1.8 code=0 trim=4
vsource rf_src tone_mid 0 sin(0 0.02 430e6)
vsource_high tone_mid 0 0 sin(0 0.02 440e6)
vstrobe strobe_drive 0 0

.control
set num_threads=1
setplot const
foreach trim 0 1 2 3 4 5 6 7
  alterparam trim = $trim
  reset
  save out_p out_n
  tran 15p 200n 0 15p
  linearize out_p out_n

  * single-bin DFT over the last 100 ns, 6667 points of 15 ps
  let output = v(out_p)[6667,13333] - v(out_n)[6667,13333]
  let t = time[6667,13333]
  let tone_low = 2*sqrt(mean(output*cos(2*pi*430e6*t))^2 + mean(output*sin(2*pi*430e6*t))^2)
  let tone_high = 2*sqrt(mean(output*cos(2*pi*440e6*t))^2 + mean(output*sin(2*pi*440e6*t))^2)
  let product_low = 2*sqrt(mean(output*cos(2*pi*420e6*t))^2 + mean(output*sin(2*pi*420e6*t))^2)
  let product_high = 2*sqrt(mean(output*cos(2*pi*450e6*t))^2 + mean(output*sin(2*pi*450e6*t))^2)

  * each product against its nearer tone, the worse of the two
  let margin = min(db(tone_low/product_low), db(tone_high/product_high))
  let iip3 = -30 + margin/2
  echo iip3_trim{$trim}_dbm = $&iip3
  set iip3_now = "$&iip3"

  * tone gain over the matched port amplitude, half the 20 mV EMF
  let gain = db(tone_low/0.01)
  echo gain_trim{$trim}_db = $&gain

  setplot const
  destroy all
  let iip3_trim$trim = $iip3_now
end

* inner peak over codes 2 to 6 against both end codes, 1 and 7
let peak = iip3_trim2
let peak_code = 2
foreach trim 3 4 5 6
  if iip3_trim$trim > peak
    let peak = iip3_trim$trim
    let peak_code = $trim
  end
end
let peak_margin = min(peak - iip3_trim1, peak - iip3_trim7)
let dmgtr = peak - iip3_trim0
echo "peak_code = $&peak_code"
echo "peak_margin_db = $&peak_margin"
echo "dmgtr_at_peak_db = $&dmgtr"
rusage time
.endc
.end
