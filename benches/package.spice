* the package between the board and the die
* Pad capacitance returns to the die's vss, which is the substrate under the pads.

* regulator output, vdd bond wire and the exposed pad's down-bonds
.subckt package_supply supply vdd vss
rregulator supply vdd_lead 0.5
lbond_vdd vdd_lead vdd 1n
cpad_vdd vdd vss 0.3p
lbond_vss vss 0 0.5n
.ends package_supply

* rf_in bond wire and pad
.subckt package_rf lead pad vss
lbond lead pad 1n
cpad pad vss 0.3p
.ends package_rf
