* ideal bias sources at their tt values, for the DMGTR two-tone benches
.param vcm=1.30 vaux=0.643 vcas=1.408
iref vdd itail 50u
vcm_main vcm_main 0 {vcm}
vaux_control vaux 0 {vaux}
vcas_aux vcas_aux 0 {vcas}
