DMGTR block, two-tone IIP3 with the input stage's second-order products added at its inputs

* products at the levels that the input stage puts on in_p (1 mV at 10 MHz, 1.1 mV near 870 MHz)
* and in_n (3 mV and 2.1 mV), in phase
.control
set case_names = ( measured )
compose cm10 values 2e-3
compose dm10 values 1e-3
compose cm870 values 1.6e-3
compose dm870 values 0.5e-3
compose below_dbc values 0
compose decoupling values 0
.endc
.include benches/blocks/dmgtr_ideal_bias.spice
.include benches/blocks/dmgtr_two_tone.spice
.control
echo "aux_improvement_db = $&improvement"
.endc
.end
