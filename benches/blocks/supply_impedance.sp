Supply impedance that the die sees through the package, with the IP's decoupling

.include build/cells/ingavar_decoupling.spice
.include benches/package.spice

* the rails through the package, probed with one ampere between them on the die
.param vdd=1.8
vsupply supply 0 {vdd}
xpackage_supply supply vdd vss package_supply
xdecoupling vdd vss ingavar_decoupling
iprobe vss vdd dc 0 ac 1

* the same network without the decoupling, for comparison
vsupply_bare supply_bare 0 {vdd}
xpackage_bare supply_bare vdd_bare vss_bare package_supply
iprobe_bare vss_bare vdd_bare dc 0 ac 1

* the cell alone on an ideal source, for its capacitance and series resistance
vcell vdd_cell 0 dc {vdd} ac 1
xcell vdd_cell 0 ingavar_decoupling

.control
ac dec 200 1e6 2e9
let z = mag(v(vdd) - v(vss))
let z_bare = mag(v(vdd_bare) - v(vss_bare))
meas ac z_10mhz_ohm find z at=10e6
meas ac z_434mhz_ohm find z at=433.92e6
meas ac z_870mhz_ohm find z at=870e6
meas ac z_bare_10mhz_ohm find z_bare at=10e6
meas ac z_bare_434mhz_ohm find z_bare at=433.92e6
meas ac z_bare_870mhz_ohm find z_bare at=870e6

* the bond wires' resonance with the decoupling, as the largest impedance over the sweep
let z_peak_ohm = vecmax(z)
let index = 0
let points = length(z)
while index < points
  if z[index] >= z_peak_ohm
    let peak_mhz = real(frequency[index]) / 1e6
    let index = points
  end
  let index = index + 1
end
echo "z_peak_ohm = $&z_peak_ohm"
echo "z_peak_mhz = $&peak_mhz"

* capacitance at 1 MHz and series resistance at 870 MHz
let admittance = -i(vcell)
let cell_r = real(1 / admittance)
let decoupling_pf = 1e12 * imag(admittance[0]) / (2 * pi * real(frequency[0]))
meas ac cell_r_870mhz_ohm find cell_r at=870e6
echo "decoupling_pf = $&decoupling_pf"
.endc
.end
