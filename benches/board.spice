* the board around the IP: source, coupling, pin drivers and loads

* 50 ohm source at the circuit's temperature. The noise bench replaces its own output noise with
* the 290 K value, because ngspice 45 puts a resistor given temp=16.85 at 317 K at any circuit temperature.
rsource rf_src rf_pad 50
ccouple rf_pad rf_in 100p

* digital pins through 100 ohm
rpin_gain0 gain0_drive gain0 100
rpin_gain1 gain1_drive gain1 100
rpin_gain2 gain2_drive gain2 100
rpin_gain3 gain3_drive gain3 100
rpin_trim0 trim0_drive trim0 100
rpin_trim1 trim1_drive trim1 100
rpin_trim2 trim2_drive trim2 100
rpin_en en_drive en 100
rpin_test test_drive test 100
rpin_strobe strobe_drive strobe 100

* mixer input and the tester's detector load
cmixer_p out_p 0 1p
cmixer_n out_n 0 1p
cdet det 0 2p
rdet det 0 1meg

xdut rf_in out_p out_n det gain0 gain1 gain2 gain3 trim0 trim1 trim2 en test strobe done vdd 0 ingavar
