* ideal bias sources at their tt values for trim code 6, the code that tt holds, for the DMGTR two-tone benches
.param vcm=1.226 vaux=0.676 vcas=1.238
iref vdd itail 31u
vcm_main vcm_main 0 {vcm}
vaux_control vaux 0 {vaux}
vcas_aux vcas_aux 0 {vcas}
