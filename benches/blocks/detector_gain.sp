Detector gain and quiescent level, with a fixed 50 uA bias

.include build/cells/ingavar_detector.spice
.include build/cells/ingavar_decoupling.spice
.include benches/package.spice

* the die's rails through the package, with the IP's decoupling on them
.param vdd=1.8 amplitude=0.05 enable=1
vsupply supply 0 {vdd}
xpackage_supply supply vdd vss package_supply
xdecoupling vdd vss ingavar_decoupling

vcommon common vss 0.7
vplus out_p common sin(0 {amplitude/2} 433.92e6)
vminus out_n common sin(0 {-amplitude/2} 433.92e6)
ibias vdd ibias 50u
venable det_en vss {enable*vdd}
xdut vdd vss out_p out_n det det_en ibias ingavar_detector
cpad det vss 0.3p
cpin det 0 2p
rpin det 0 1meg

.control
tran 0.1n 400n
meas tran det_small avg v(det) from=300n to=400n
meas tran supply_a avg i(vsupply) from=300n to=400n

* measures belong to their own run's plot, so carry them over as variables
set small = "$&det_small"
set supply = "$&supply_a"
alterparam amplitude=0.07
reset
tran 0.1n 400n
meas tran det_large avg v(det) from=300n to=400n
set large = "$&det_large"
alterparam enable=0
reset
tran 0.1n 400n
meas tran det_off avg v(det) from=300n to=400n
let detector_gain = ($large - $small) / (0.07^2 - 0.05^2)
let detector_ua = -1e6 * $supply - 50
print detector_gain detector_ua
.endc
.end
