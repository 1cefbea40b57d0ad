* the board around the IP: source, coupling, pin drivers and loads

* 50 ohm source at the circuit's temperature. The noise bench replaces its own output noise with
* the 290 K value, because ngspice 45 puts a resistor given temp=16.85 at 317 K at any circuit temperature.
rsource rf_src rf_pad 50
ccouple rf_pad rf_lead 100p

* package: the supply source drives node supply, the die sees vdd and vss
.include package.spice
xpackage_supply supply vdd vss package_supply
xpackage_rf rf_lead rf_in vss package_rf

* digital pins through 100 ohm, each with its pad
rpin_gain0 gain0_drive gain0 100
cpad_gain0 gain0 vss 0.3p
rpin_gain1 gain1_drive gain1 100
cpad_gain1 gain1 vss 0.3p
rpin_gain2 gain2_drive gain2 100
cpad_gain2 gain2 vss 0.3p
rpin_gain3 gain3_drive gain3 100
cpad_gain3 gain3 vss 0.3p
rpin_trim0 trim0_drive trim0 100
cpad_trim0 trim0 vss 0.3p
rpin_trim1 trim1_drive trim1 100
cpad_trim1 trim1 vss 0.3p
rpin_trim2 trim2_drive trim2 100
cpad_trim2 trim2 vss 0.3p
rpin_en en_drive en 100
cpad_en en vss 0.3p
rpin_test test_drive test 100
cpad_test test vss 0.3p
rpin_strobe strobe_drive strobe 100
cpad_strobe strobe vss 0.3p

* the mixer on the die, the tester's detector load on the board
cmixer_p out_p vss 1p
cmixer_n out_n vss 1p
cpad_det det vss 0.3p
cpad_done done vss 0.3p
cdet det 0 2p
rdet det 0 1meg

xdut rf_in out_p out_n det gain0 gain1 gain2 gain3 trim0 trim1 trim2 en test strobe done vdd vss ingavar
