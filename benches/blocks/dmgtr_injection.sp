DMGTR block, two-tone IIP3 with each second-order product alone, and the common-mode level it tolerates

* cases: no product, each product alone at the input stage's level, all of them, then both
* common-mode products scaled to a set level at the auxiliary gates
.control
set case_names = ( none cm10 dm10 cm870 measured level36 level41 level46 level51 )
compose cm10 values 0 2e-3 0 0 2e-3 0 0 0 0
compose dm10 values 0 0 1e-3 0 1e-3 0 0 0 0
compose cm870 values 0 0 0 1.6e-3 1.6e-3 0 0 0 0
compose dm870 values 0 0 0 0 0.5e-3 0 0 0 0
compose below_dbc values 0 0 0 0 0 36 41 46 51
compose decoupling values 0
.endc
.include benches/blocks/dmgtr_ideal_bias.spice
.include benches/blocks/dmgtr_two_tone.spice
.end
