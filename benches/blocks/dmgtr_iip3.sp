DMGTR block, two-tone IIP3 at code 0 with the auxiliary pair on and off
.control
set case_names = ( aux )
compose cm10 values 0
compose dm10 values 0
compose cm870 values 0
compose dm870 values 0
compose below_dbc values 0
compose decoupling values 0
.endc
.include benches/blocks/dmgtr_ideal_bias.spice
.include benches/blocks/dmgtr_two_tone.spice
.control
echo "aux_improvement_db = $&improvement"
.endc
.end
