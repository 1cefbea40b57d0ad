* Ingavar, the receive-path programmable gain amplifier
* Needs one view of ingavar_logic beside it: chain/logic_cosim.spice for transients,
* build/logic/ingavar_logic_gates.spice where the run starts from an operating point.
.subckt ingavar rf_in out_p out_n det gain0 gain1 gain2 gain3 trim0 trim1 trim2 en test strobe done vdd vss

* signal path
xinput vdd vss rf_in in_p in_n ibias_input en ingavar_input
xdmgtr vdd vss in_p in_n mid_p mid_n vaux vcas_aux vcm_main ibias_dmgtr
+ shunt_n0 shunt_n1 shunt_n2 shunt_n3 shunt_n4 shunt_n5 shunt_n6 shunt_n7 shunt_n8 shunt_n9 shunt_n10 shunt_n11
+ ingavar_dmgtr
xbuffer vdd vss mid_p mid_n out_p out_n ibias_buffer en ingavar_buffer

* bias and test
xbias vdd vss en trim0 trim1 trim2 ibias_input ibias_dmgtr ibias_buffer ibias_detector vaux vcas_aux vcm_main ingavar_bias
xdetector vdd vss out_p out_n det det_en ibias_detector ingavar_detector

* supply decoupling
xdecoupling vdd vss ingavar_decoupling

* decoder and sequencer
xlogic vdd vss en test strobe gain0 gain1 gain2 gain3
+ shunt_n0 shunt_n1 shunt_n2 shunt_n3 shunt_n4 shunt_n5 shunt_n6 shunt_n7 shunt_n8 shunt_n9 shunt_n10 shunt_n11
+ det_en done ingavar_logic

.ends ingavar
