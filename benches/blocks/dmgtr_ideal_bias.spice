* ideal bias sources at their tt values at trim code 4, for the DMGTR two-tone benches
.param vcm=1.233 vaux=0.703 vcas=1.177
iref vdd itail 18.9u
vcm_main vcm_main 0 {vcm}
vaux_control vaux 0 {vaux}
vcas_aux vcas_aux 0 {vcas}
