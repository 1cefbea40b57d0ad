* pins held still in normal mode, from the parameters code and trim
vsupply supply 0 {vdd}
ven en_drive 0 {vdd}
vtest test_drive 0 0
vgain0 gain0_drive 0 {vdd*(code-2*floor(code/2))}
vgain1 gain1_drive 0 {vdd*(floor(code/2)-2*floor(code/4))}
vgain2 gain2_drive 0 {vdd*(floor(code/4)-2*floor(code/8))}
vgain3 gain3_drive 0 {vdd*floor(code/8)}
vtrim0 trim0_drive 0 {vdd*(trim-2*floor(trim/2))}
vtrim1 trim1_drive 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim2 trim2_drive 0 {vdd*floor(trim/4)}
