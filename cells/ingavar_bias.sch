v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=trim0}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=trim1}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=trim2}
C {devices/opin.sym} -400 -160 0 0 {name=p7 lab=ibias_input}
C {devices/opin.sym} -400 -120 0 0 {name=p8 lab=ibias_dmgtr}
C {devices/opin.sym} -400 -80 0 0 {name=p9 lab=ibias_buffer}
C {devices/opin.sym} -400 -40 0 0 {name=p10 lab=ibias_detector}
C {devices/opin.sym} -400 0 0 0 {name=p11 lab=vaux}
C {devices/opin.sym} -400 40 0 0 {name=p12 lab=vcas_aux}
C {devices/opin.sym} -400 80 0 0 {name=p13 lab=vcm_main}
T {enable} -40 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 -400 0 0 {name=MP_EN_INV
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -430 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 80 -370 0 1 {name=l2 lab=en_b}
C {devices/lab_pin.sym} 40 -400 0 0 {name=l3 lab=en}
C {devices/lab_pin.sym} 80 -400 0 1 {name=l4 lab=vdd}
T {en inverter, minimum size} 220 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -200 0 0 {name=MN_EN_INV
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -230 0 1 {name=l5 lab=en_b}
C {devices/lab_pin.sym} 80 -170 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 40 -200 0 0 {name=l7 lab=en}
C {devices/lab_pin.sym} 80 -200 0 1 {name=l8 lab=vss}
T {en inverter, minimum size} 220 -210 0 0 0.2 0.2 {}
T {beta multiplier} 680 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 -400 0 0 {name=MN_BETA_DIODE
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 800 -430 0 1 {name=l9 lab=vbn}
C {devices/lab_pin.sym} 800 -370 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 760 -400 0 0 {name=l11 lab=vbn}
C {devices/lab_pin.sym} 800 -400 0 1 {name=l12 lab=vss}
T {beta unit, 12.6 uA, L = 1 for low CLM error} 940 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 -200 0 0 {name=MN_BETA_WIDE
W=16
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 800 -230 0 1 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 800 -170 0 1 {name=l14 lab=beta_src}
C {devices/lab_pin.sym} 760 -200 0 0 {name=l15 lab=vbn}
C {devices/lab_pin.sym} 800 -200 0 1 {name=l16 lab=vss}
T {K = 4, four unit fingers} 940 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 0 0 0 {name=R_BETA
W=1.41
L=25.1
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l17 lab=beta_src}
C {devices/lab_pin.sym} 780 30 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 760 0 0 0 {name=l19 lab=vss}
T {sets 12.6 uA beta current, about 6 kohm} 940 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 200 0 0 {name=MP_BETA_DIODE
W=12
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 800 170 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 800 230 0 1 {name=l21 lab=vbp}
C {devices/lab_pin.sym} 760 200 0 0 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 800 200 0 1 {name=l23 lab=vdd}
T {PMOS unit, 0.2 V overdrive, 12.6 uA} 940 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 400 0 0 {name=MP_BETA_MIRROR
W=12
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 800 370 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 800 430 0 1 {name=l25 lab=vbn}
C {devices/lab_pin.sym} 760 400 0 0 {name=l26 lab=vbp}
C {devices/lab_pin.sym} 800 400 0 1 {name=l27 lab=vdd}
T {PMOS unit, matches the diode} 940 390 0 0 0.2 0.2 {}
T {start-up and power-down} 1400 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=MP_START_PULLUP
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -430 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 1520 -370 0 1 {name=l29 lab=kick}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l30 lab=en_b}
C {devices/lab_pin.sym} 1520 -400 0 1 {name=l31 lab=vdd}
T {long L, 0.4 to 0.8 uA pull-up} 1660 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -200 0 0 {name=MN_START_SENSE
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l32 lab=kick}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l34 lab=vbn}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l35 lab=vss}
T {wins over the pull-up at ff cold once vbn is up} 1660 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MN_START_KICK
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l36 lab=vbp}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l38 lab=kick}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l39 lab=vss}
T {pulls vbp down while the loop is off} 1660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MN_START_RESET
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l40 lab=kick}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l42 lab=en_b}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l43 lab=vss}
T {clears kick with en low} 1660 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=MP_OFF_VBP
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l45 lab=vbp}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l46 lab=en}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l47 lab=vdd}
T {en low, PMOS gates to vdd} 1660 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MN_OFF_VBN
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l48 lab=vbn}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l50 lab=en_b}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l51 lab=vss}
T {en low, vbn to vss} 1660 590 0 0 0.2 0.2 {}
T {bias current outputs} 2120 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 -400 0 0 {name=MP_OUT_INPUT
W=48
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2240 -430 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 2240 -370 0 1 {name=l53 lab=ibias_input}
C {devices/lab_pin.sym} 2200 -400 0 0 {name=l54 lab=vbp}
C {devices/lab_pin.sym} 2240 -400 0 1 {name=l55 lab=vdd}
T {4 PMOS units, 50 uA} 2380 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 -200 0 0 {name=MN_OFF_INPUT
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2240 -230 0 1 {name=l56 lab=ibias_input}
C {devices/lab_pin.sym} 2240 -170 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 2200 -200 0 0 {name=l58 lab=en_b}
C {devices/lab_pin.sym} 2240 -200 0 1 {name=l59 lab=vss}
T {pin low with en low} 2380 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 0 0 0 {name=MP_TAIL_BASE
W=12
L=1
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2240 -30 0 1 {name=l601 lab=vdd}
C {devices/lab_pin.sym} 2240 30 0 1 {name=l602 lab=ibias_dmgtr}
C {devices/lab_pin.sym} 2200 0 0 0 {name=l603 lab=vbp}
C {devices/lab_pin.sym} 2240 0 0 1 {name=l604 lab=vdd}
T {tail DAC base, five 2.4 um fingers, 0.31 of the former tail at code 7 (narrow fingers carry 1.22 times their width), where ff finds its null} 2380 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 1200 0 0 {name=MP_TAIL_DAC_0
W=4.8
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2240 1170 0 1 {name=l605 lab=vdd}
C {devices/lab_pin.sym} 2240 1230 0 1 {name=l606 lab=tail_dac0}
C {devices/lab_pin.sym} 2200 1200 0 0 {name=l607 lab=vbp}
C {devices/lab_pin.sym} 2240 1200 0 1 {name=l608 lab=vdd}
T {two fingers, 0.124 of the former tail, on while trim bit 0 is low} 2380 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 1400 0 0 {name=MP_TAIL_SWITCH_0
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2240 1370 0 1 {name=l609 lab=tail_dac0}
C {devices/lab_pin.sym} 2240 1430 0 1 {name=l610 lab=ibias_dmgtr}
C {devices/lab_pin.sym} 2200 1400 0 0 {name=l611 lab=trim0}
C {devices/lab_pin.sym} 2240 1400 0 1 {name=l612 lab=vdd}
T {drain side switch} 2380 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 1600 0 0 {name=MP_TAIL_DAC_1
W=9.6
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2240 1570 0 1 {name=l613 lab=vdd}
C {devices/lab_pin.sym} 2240 1630 0 1 {name=l614 lab=tail_dac1}
C {devices/lab_pin.sym} 2200 1600 0 0 {name=l615 lab=vbp}
C {devices/lab_pin.sym} 2240 1600 0 1 {name=l616 lab=vdd}
T {four fingers, on while trim bit 1 is low} 2380 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 1800 0 0 {name=MP_TAIL_SWITCH_1
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2240 1770 0 1 {name=l617 lab=tail_dac1}
C {devices/lab_pin.sym} 2240 1830 0 1 {name=l618 lab=ibias_dmgtr}
C {devices/lab_pin.sym} 2200 1800 0 0 {name=l619 lab=trim1}
C {devices/lab_pin.sym} 2240 1800 0 1 {name=l620 lab=vdd}
T {drain side switch} 2380 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 2000 0 0 {name=MP_TAIL_DAC_2
W=19.2
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2240 1970 0 1 {name=l621 lab=vdd}
C {devices/lab_pin.sym} 2240 2030 0 1 {name=l622 lab=tail_dac2}
C {devices/lab_pin.sym} 2200 2000 0 0 {name=l623 lab=vbp}
C {devices/lab_pin.sym} 2240 2000 0 1 {name=l624 lab=vdd}
T {eight fingers, on while trim bit 2 is low} 2380 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 2200 0 0 {name=MP_TAIL_SWITCH_2
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2240 2170 0 1 {name=l625 lab=tail_dac2}
C {devices/lab_pin.sym} 2240 2230 0 1 {name=l626 lab=tail_link2}
C {devices/lab_pin.sym} 2200 2200 0 0 {name=l627 lab=trim2}
C {devices/lab_pin.sym} 2240 2200 0 1 {name=l628 lab=vdd}
T {drain side switch} 2380 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 2200 0 0 {name=MP_TAIL_ZERO_SWITCH
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 2170 0 1 {name=l725 lab=tail_link2}
C {devices/lab_pin.sym} 1720 2230 0 1 {name=l726 lab=ibias_dmgtr}
C {devices/lab_pin.sym} 1680 2200 0 0 {name=l727 lab=trim_zero}
C {devices/lab_pin.sym} 1720 2200 0 1 {name=l728 lab=vdd}
T {off at code 0, so code 0 has the tail of code 4} 1860 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 2400 0 0 {name=MP_TAIL_STEP
W=7.2
L=1
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2240 2370 0 1 {name=l629 lab=vdd}
C {devices/lab_pin.sym} 2240 2430 0 1 {name=l630 lab=tail_step}
C {devices/lab_pin.sym} 2200 2400 0 0 {name=l631 lab=vbp}
C {devices/lab_pin.sym} 2240 2400 0 1 {name=l632 lab=vdd}
T {three fingers, off at code 7 alone, so the tail falls to its floor there, while code 1 holds 1.22 of the former tail, the most that the power row allows} 2380 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 2600 0 0 {name=MP_TAIL_STEP_SWITCH_0
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2240 2570 0 1 {name=l633 lab=tail_step}
C {devices/lab_pin.sym} 2240 2630 0 1 {name=l634 lab=ibias_dmgtr}
C {devices/lab_pin.sym} 2200 2600 0 0 {name=l635 lab=trim0}
C {devices/lab_pin.sym} 2240 2600 0 1 {name=l636 lab=vdd}
T {any low bit keeps the step on} 2380 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 2800 0 0 {name=MP_TAIL_STEP_SWITCH_1
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2240 2770 0 1 {name=l637 lab=tail_step}
C {devices/lab_pin.sym} 2240 2830 0 1 {name=l638 lab=ibias_dmgtr}
C {devices/lab_pin.sym} 2200 2800 0 0 {name=l639 lab=trim1}
C {devices/lab_pin.sym} 2240 2800 0 1 {name=l640 lab=vdd}
T {any low bit keeps the step on} 2380 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 3000 0 0 {name=MP_TAIL_STEP_SWITCH_2
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2240 2970 0 1 {name=l641 lab=tail_step}
C {devices/lab_pin.sym} 2240 3030 0 1 {name=l642 lab=ibias_dmgtr}
C {devices/lab_pin.sym} 2200 3000 0 0 {name=l643 lab=trim2}
C {devices/lab_pin.sym} 2240 3000 0 1 {name=l644 lab=vdd}
T {any low bit keeps the step on} 2380 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 200 0 0 {name=MN_OFF_DMGTR
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2240 170 0 1 {name=l64 lab=ibias_dmgtr}
C {devices/lab_pin.sym} 2240 230 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 2200 200 0 0 {name=l66 lab=en_b}
C {devices/lab_pin.sym} 2240 200 0 1 {name=l67 lab=vss}
T {pin low with en low} 2380 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 400 0 0 {name=MP_OUT_BUFFER
W=42
L=1
nf=7
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2240 370 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 2240 430 0 1 {name=l69 lab=ibias_buffer}
C {devices/lab_pin.sym} 2200 400 0 0 {name=l70 lab=vbp}
C {devices/lab_pin.sym} 2240 400 0 1 {name=l71 lab=vdd}
T {3.5 PMOS units, 44 uA, 0.79 mA a follower, what the wider followers need for their noise} 2380 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 600 0 0 {name=MN_OFF_BUFFER
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2240 570 0 1 {name=l72 lab=ibias_buffer}
C {devices/lab_pin.sym} 2240 630 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 2200 600 0 0 {name=l74 lab=en_b}
C {devices/lab_pin.sym} 2240 600 0 1 {name=l75 lab=vss}
T {pin low with en low} 2380 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 800 0 0 {name=MP_OUT_DETECTOR
W=48
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2240 770 0 1 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 2240 830 0 1 {name=l77 lab=ibias_detector}
C {devices/lab_pin.sym} 2200 800 0 0 {name=l78 lab=vbp}
C {devices/lab_pin.sym} 2240 800 0 1 {name=l79 lab=vdd}
T {4 PMOS units, 50 uA} 2380 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 1000 0 0 {name=MN_OFF_DETECTOR
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2240 970 0 1 {name=l80 lab=ibias_detector}
C {devices/lab_pin.sym} 2240 1030 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 2200 1000 0 0 {name=l82 lab=en_b}
C {devices/lab_pin.sym} 2240 1000 0 1 {name=l83 lab=vss}
T {pin low with en low} 2380 990 0 0 0.2 0.2 {}
T {main-pair gate bias} 2840 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 -400 0 0 {name=MP_VCM
W=344.64
L=1
nf=64
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2960 -430 0 1 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 2960 -370 0 1 {name=l85 lab=vcm_main}
C {devices/lab_pin.sym} 2920 -400 0 0 {name=l86 lab=vcm_gate}
C {devices/lab_pin.sym} 2960 -400 0 1 {name=l87 lab=vdd}
T {7.18 times its diode, 91.6 uA main-finger current (W sets it), 0.26 uA/um for 0.15 V of headroom at ss hot 1.7 V} 3100 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 -200 0 0 {name=MN_VCM_REPLICA
W=5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2960 -230 0 1 {name=l88 lab=vcm_main}
C {devices/lab_pin.sym} 2960 -170 0 1 {name=l89 lab=vcm_src}
C {devices/lab_pin.sym} 2920 -200 0 0 {name=l90 lab=vcm_main}
C {devices/lab_pin.sym} 2960 -200 0 1 {name=l91 lab=vss}
T {one main-pair finger, W 5 L 0.15 as in the DMGTR} 3100 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2940 0 0 0 {name=R_VCM
W=1.41
L=16
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2940 -30 0 1 {name=l92 lab=vcm_src}
C {devices/lab_pin.sym} 2940 30 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 2920 0 0 0 {name=l94 lab=vss}
T {0.39 V at the tail node, vcm_main 1.23 V (L sets it), low for the headroom of MP_VCM} 3100 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 200 0 0 {name=MN_OFF_VCM
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2960 170 0 1 {name=l95 lab=vcm_main}
C {devices/lab_pin.sym} 2960 230 0 1 {name=l96 lab=vss}
C {devices/lab_pin.sym} 2920 200 0 0 {name=l97 lab=en_b}
C {devices/lab_pin.sym} 2960 200 0 1 {name=l98 lab=vss}
T {vcm_main low with en low} 3100 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2940 400 0 0 {name=C_VCM model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2940 370 0 1 {name=l99 lab=vcm_main}
C {devices/lab_pin.sym} 2940 430 0 1 {name=l100 lab=vss}
T {0.8 pF RF decoupling} 3100 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 600 0 0 {name=MP_VCM_DIODE
W=48
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2960 570 0 1 {name=l601 lab=vdd}
C {devices/lab_pin.sym} 2960 630 0 1 {name=l602 lab=vcm_gate}
C {devices/lab_pin.sym} 2920 600 0 0 {name=l603 lab=vcm_gate}
C {devices/lab_pin.sym} 2960 600 0 1 {name=l604 lab=vdd}
T {eight 6 um units at 0.26 uA/um, a quarter of the beta unit density, for a low saturation voltage in MP_VCM} 3100 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 800 0 0 {name=MN_VCM_FEED
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2960 770 0 1 {name=l605 lab=vcm_gate}
C {devices/lab_pin.sym} 2960 830 0 1 {name=l606 lab=vss}
C {devices/lab_pin.sym} 2920 800 0 0 {name=l607 lab=vbn}
C {devices/lab_pin.sym} 2960 800 0 1 {name=l608 lab=vss}
T {beta unit copy, 12.6 uA} 3100 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 1000 0 0 {name=MP_OFF_VCM_GATE
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2960 970 0 1 {name=l609 lab=vdd}
C {devices/lab_pin.sym} 2960 1030 0 1 {name=l610 lab=vcm_gate}
C {devices/lab_pin.sym} 2920 1000 0 0 {name=l611 lab=en}
C {devices/lab_pin.sym} 2960 1000 0 1 {name=l612 lab=vdd}
T {MP_VCM gate to vdd with en low} 3100 990 0 0 0.2 0.2 {}
T {auxiliary reference} 3560 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3660 -400 0 0 {name=MP_AUX_FEED
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3680 -430 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 3680 -370 0 1 {name=l102 lab=aux_gate_drive}
C {devices/lab_pin.sym} 3640 -400 0 0 {name=l103 lab=vbp}
C {devices/lab_pin.sym} 3680 -400 0 1 {name=l104 lab=vdd}
T {1 uA feed keeps MN_AUX_VGS in weak inversion} 3820 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3660 -200 0 0 {name=MN_AUX_VGS
W=40
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3680 -230 0 1 {name=l105 lab=aux_gate_drive}
C {devices/lab_pin.sym} 3680 -170 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 3640 -200 0 0 {name=l107 lab=aux_vgs}
C {devices/lab_pin.sym} 3680 -200 0 1 {name=l108 lab=vss}
T {weak inversion, VGS falls about 1 mV/K} 3820 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3660 0 0 0 {name=MN_AUX_FOLLOW
W=20
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3680 -30 0 1 {name=l109 lab=aux_ref}
C {devices/lab_pin.sym} 3680 30 0 1 {name=l110 lab=aux_vgs}
C {devices/lab_pin.sym} 3640 0 0 0 {name=l111 lab=aux_gate_drive}
C {devices/lab_pin.sym} 3680 0 0 1 {name=l112 lab=vss}
T {wide for low VGS, headroom at ss cold} 3820 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3660 200 0 0 {name=R_AUX
W=0.35
L=124.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3660 170 0 1 {name=l113 lab=aux_vgs}
C {devices/lab_pin.sym} 3660 230 0 1 {name=l114 lab=vss}
C {devices/lab_pin.sym} 3640 200 0 0 {name=l115 lab=vss}
T {VGS/R 4.0 uA, 34 % of the reference (L sets the current)} 3820 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3660 400 0 0 {name=MN_OFF_AUX
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3680 370 0 1 {name=l116 lab=aux_gate_drive}
C {devices/lab_pin.sym} 3680 430 0 1 {name=l117 lab=vss}
C {devices/lab_pin.sym} 3640 400 0 0 {name=l118 lab=en_b}
C {devices/lab_pin.sym} 3680 400 0 1 {name=l119 lab=vss}
T {follower off with en low} 3820 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3660 600 0 0 {name=MN_AUX_SHARE
W=2.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3680 570 0 1 {name=l120 lab=aux_ref}
C {devices/lab_pin.sym} 3680 630 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} 3640 600 0 0 {name=l122 lab=vbn}
C {devices/lab_pin.sym} 3680 600 0 1 {name=l123 lab=vss}
T {beta share added, 7.7 uA, 66 % (W sets the temperature law)} 3820 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3660 800 0 0 {name=MP_AUX_DIODE
W=64
L=3
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3680 770 0 1 {name=l124 lab=vdd}
C {devices/lab_pin.sym} 3680 830 0 1 {name=l125 lab=aux_ref}
C {devices/lab_pin.sym} 3640 800 0 0 {name=l126 lab=aux_ref}
C {devices/lab_pin.sym} 3680 800 0 1 {name=l127 lab=vdd}
T {32 LVT units carry the 11.7 uA sum, LVT for headroom at ss cold} 3820 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3660 1000 0 0 {name=MP_OFF_AUX
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3680 970 0 1 {name=l128 lab=vdd}
C {devices/lab_pin.sym} 3680 1030 0 1 {name=l129 lab=aux_ref}
C {devices/lab_pin.sym} 3640 1000 0 0 {name=l130 lab=en}
C {devices/lab_pin.sym} 3680 1000 0 1 {name=l131 lab=vdd}
T {LVT gates to vdd with en low, 2 um for the wider DAC and cascode mirrors} 3820 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3660 1200 0 0 {name=C_AUX_COMP model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3660 1170 0 1 {name=l613 lab=aux_gate_drive}
C {devices/lab_pin.sym} 3660 1230 0 1 {name=l614 lab=vss}
T {0.52 pF sets the dominant pole of the VGS/R loop, 84 to 86 degrees of phase margin over corners and crossings against 29 to 34 without it} 3820 1190 0 0 0.2 0.2 {}
T {trim DAC} 4280 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 4380 -400 0 0 {name=MN_NOR_0
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4400 -430 0 1 {name=l132 lab=trim_zero}
C {devices/lab_pin.sym} 4400 -370 0 1 {name=l133 lab=vss}
C {devices/lab_pin.sym} 4360 -400 0 0 {name=l134 lab=trim0}
C {devices/lab_pin.sym} 4400 -400 0 1 {name=l135 lab=vss}
T {trim code 0 detect, minimum size} 4540 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4380 -200 0 0 {name=MN_NOR_1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4400 -230 0 1 {name=l136 lab=trim_zero}
C {devices/lab_pin.sym} 4400 -170 0 1 {name=l137 lab=vss}
C {devices/lab_pin.sym} 4360 -200 0 0 {name=l138 lab=trim1}
C {devices/lab_pin.sym} 4400 -200 0 1 {name=l139 lab=vss}
T {trim code 0 detect, minimum size} 4540 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4380 0 0 0 {name=MN_NOR_2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4400 -30 0 1 {name=l140 lab=trim_zero}
C {devices/lab_pin.sym} 4400 30 0 1 {name=l141 lab=vss}
C {devices/lab_pin.sym} 4360 0 0 0 {name=l142 lab=trim2}
C {devices/lab_pin.sym} 4400 0 0 1 {name=l143 lab=vss}
T {trim code 0 detect, minimum size} 4540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4380 200 0 0 {name=MP_NOR_2
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4400 170 0 1 {name=l144 lab=vdd}
C {devices/lab_pin.sym} 4400 230 0 1 {name=l145 lab=nor_a}
C {devices/lab_pin.sym} 4360 200 0 0 {name=l146 lab=trim2}
C {devices/lab_pin.sym} 4400 200 0 1 {name=l147 lab=vdd}
T {trim code 0 detect, minimum size} 4540 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4380 400 0 0 {name=MP_NOR_1
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4400 370 0 1 {name=l148 lab=nor_a}
C {devices/lab_pin.sym} 4400 430 0 1 {name=l149 lab=nor_b}
C {devices/lab_pin.sym} 4360 400 0 0 {name=l150 lab=trim1}
C {devices/lab_pin.sym} 4400 400 0 1 {name=l151 lab=vdd}
T {trim code 0 detect, minimum size} 4540 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4380 600 0 0 {name=MP_NOR_0
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4400 570 0 1 {name=l152 lab=nor_b}
C {devices/lab_pin.sym} 4400 630 0 1 {name=l153 lab=trim_zero}
C {devices/lab_pin.sym} 4360 600 0 0 {name=l154 lab=trim0}
C {devices/lab_pin.sym} 4400 600 0 1 {name=l155 lab=vdd}
T {trim code 0 detect, minimum size} 4540 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4380 800 0 0 {name=MP_BASE
W=94
L=3
nf=47
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4400 770 0 1 {name=l156 lab=vdd}
C {devices/lab_pin.sym} 4400 830 0 1 {name=l157 lab=base}
C {devices/lab_pin.sym} 4360 800 0 0 {name=l158 lab=aux_ref}
C {devices/lab_pin.sym} 4400 800 0 1 {name=l159 lab=vdd}
T {5.875 units, code 1 is 10.125 units} 4540 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4380 1000 0 0 {name=MP_BASE_SWITCH
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4400 970 0 1 {name=l160 lab=base}
C {devices/lab_pin.sym} 4400 1030 0 1 {name=l161 lab=vaux}
C {devices/lab_pin.sym} 4360 1000 0 0 {name=l162 lab=trim_zero}
C {devices/lab_pin.sym} 4400 1000 0 1 {name=l163 lab=vdd}
T {drain side, off at code 0} 4540 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4380 1200 0 0 {name=MP_TRIM_INV_0
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4400 1170 0 1 {name=l164 lab=vdd}
C {devices/lab_pin.sym} 4400 1230 0 1 {name=l165 lab=trim_bar0}
C {devices/lab_pin.sym} 4360 1200 0 0 {name=l166 lab=trim0}
C {devices/lab_pin.sym} 4400 1200 0 1 {name=l167 lab=vdd}
T {bit inverter, minimum size} 4540 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4380 1400 0 0 {name=MN_TRIM_INV_0
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4400 1370 0 1 {name=l168 lab=trim_bar0}
C {devices/lab_pin.sym} 4400 1430 0 1 {name=l169 lab=vss}
C {devices/lab_pin.sym} 4360 1400 0 0 {name=l170 lab=trim0}
C {devices/lab_pin.sym} 4400 1400 0 1 {name=l171 lab=vss}
T {bit inverter, minimum size} 4540 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4380 1600 0 0 {name=MP_DAC_0
W=68
L=3
nf=34
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4400 1570 0 1 {name=l172 lab=vdd}
C {devices/lab_pin.sym} 4400 1630 0 1 {name=l173 lab=dac0}
C {devices/lab_pin.sym} 4360 1600 0 0 {name=l174 lab=aux_ref}
C {devices/lab_pin.sym} 4400 1600 0 1 {name=l175 lab=vdd}
T {4.25 units, equal steps from 0.53 of the former code 4 auxiliary current at code 1 to 1.66 at code 7} 4540 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4380 1800 0 0 {name=MP_DAC_SWITCH_0
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4400 1770 0 1 {name=l176 lab=dac0}
C {devices/lab_pin.sym} 4400 1830 0 1 {name=l177 lab=vaux}
C {devices/lab_pin.sym} 4360 1800 0 0 {name=l178 lab=trim_bar0}
C {devices/lab_pin.sym} 4400 1800 0 1 {name=l179 lab=vdd}
T {drain side, standard VT to keep off leakage low at ff hot} 4540 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 -400 0 0 {name=MP_TRIM_INV_1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5120 -430 0 1 {name=l180 lab=vdd}
C {devices/lab_pin.sym} 5120 -370 0 1 {name=l181 lab=trim_bar1}
C {devices/lab_pin.sym} 5080 -400 0 0 {name=l182 lab=trim1}
C {devices/lab_pin.sym} 5120 -400 0 1 {name=l183 lab=vdd}
T {bit inverter, minimum size} 5260 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 -200 0 0 {name=MN_TRIM_INV_1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5120 -230 0 1 {name=l184 lab=trim_bar1}
C {devices/lab_pin.sym} 5120 -170 0 1 {name=l185 lab=vss}
C {devices/lab_pin.sym} 5080 -200 0 0 {name=l186 lab=trim1}
C {devices/lab_pin.sym} 5120 -200 0 1 {name=l187 lab=vss}
T {bit inverter, minimum size} 5260 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5100 0 0 0 {name=MP_DAC_1
W=136
L=3
nf=68
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 5120 -30 0 1 {name=l188 lab=vdd}
C {devices/lab_pin.sym} 5120 30 0 1 {name=l189 lab=dac1}
C {devices/lab_pin.sym} 5080 0 0 0 {name=l190 lab=aux_ref}
C {devices/lab_pin.sym} 5120 0 0 1 {name=l191 lab=vdd}
T {8.5 units} 5260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 200 0 0 {name=MP_DAC_SWITCH_1
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5120 170 0 1 {name=l192 lab=dac1}
C {devices/lab_pin.sym} 5120 230 0 1 {name=l193 lab=vaux}
C {devices/lab_pin.sym} 5080 200 0 0 {name=l194 lab=trim_bar1}
C {devices/lab_pin.sym} 5120 200 0 1 {name=l195 lab=vdd}
T {drain side, standard VT} 5260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 400 0 0 {name=MP_TRIM_INV_2
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5120 370 0 1 {name=l196 lab=vdd}
C {devices/lab_pin.sym} 5120 430 0 1 {name=l197 lab=trim_bar2}
C {devices/lab_pin.sym} 5080 400 0 0 {name=l198 lab=trim2}
C {devices/lab_pin.sym} 5120 400 0 1 {name=l199 lab=vdd}
T {bit inverter, minimum size} 5260 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 600 0 0 {name=MN_TRIM_INV_2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5120 570 0 1 {name=l200 lab=trim_bar2}
C {devices/lab_pin.sym} 5120 630 0 1 {name=l201 lab=vss}
C {devices/lab_pin.sym} 5080 600 0 0 {name=l202 lab=trim2}
C {devices/lab_pin.sym} 5120 600 0 1 {name=l203 lab=vss}
T {bit inverter, minimum size} 5260 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5100 800 0 0 {name=MP_DAC_2
W=272
L=3
nf=136
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 5120 770 0 1 {name=l204 lab=vdd}
C {devices/lab_pin.sym} 5120 830 0 1 {name=l205 lab=dac2}
C {devices/lab_pin.sym} 5080 800 0 0 {name=l206 lab=aux_ref}
C {devices/lab_pin.sym} 5120 800 0 1 {name=l207 lab=vdd}
T {17 units} 5260 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 1000 0 0 {name=MP_DAC_SWITCH_2
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5120 970 0 1 {name=l208 lab=dac2}
C {devices/lab_pin.sym} 5120 1030 0 1 {name=l209 lab=vaux}
C {devices/lab_pin.sym} 5080 1000 0 0 {name=l210 lab=trim_bar2}
C {devices/lab_pin.sym} 5120 1000 0 1 {name=l211 lab=vdd}
T {drain side, standard VT} 5260 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 1200 0 0 {name=MN_OFF_VAUX_EN
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5120 1170 0 1 {name=l212 lab=vaux}
C {devices/lab_pin.sym} 5120 1230 0 1 {name=l213 lab=vss}
C {devices/lab_pin.sym} 5080 1200 0 0 {name=l214 lab=en_b}
C {devices/lab_pin.sym} 5120 1200 0 1 {name=l215 lab=vss}
T {vaux low with en low, 4 um to empty the 37 pF within 0.1 us} 5260 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 1400 0 0 {name=MN_OFF_VAUX_TRIM
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5120 1370 0 1 {name=l216 lab=vaux}
C {devices/lab_pin.sym} 5120 1430 0 1 {name=l217 lab=vss}
C {devices/lab_pin.sym} 5080 1400 0 0 {name=l218 lab=trim_zero}
C {devices/lab_pin.sym} 5120 1400 0 1 {name=l219 lab=vss}
T {code 0 turns the auxiliary pair off} 5260 1390 0 0 0.2 0.2 {}
T {auxiliary and cascode replica} 5720 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 5820 -400 0 0 {name=MN_REP_AUX
W=40
L=0.15
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5840 -430 0 1 {name=l220 lab=vaux}
C {devices/lab_pin.sym} 5840 -370 0 1 {name=l221 lab=vss}
C {devices/lab_pin.sym} 5800 -400 0 0 {name=l222 lab=vaux}
C {devices/lab_pin.sym} 5840 -400 0 1 {name=l223 lab=vss}
T {eight auxiliary fingers of W 5 L 0.15 at 5.95 uA each, so vaux charges the 10 pF of auxiliary coupling in about 0.2 us} 5980 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5820 -200 0 0 {name=C_VAUX model=cap_mim_m3_1 W=30 L=30 MF=20 spiceprefix=X}
C {devices/lab_pin.sym} 5820 -230 0 1 {name=l224 lab=vaux}
C {devices/lab_pin.sym} 5820 -170 0 1 {name=l225 lab=vss}
T {37 pF, holds vaux under the auxiliary gate resistors at 10 MHz, placed over the DAC} 5980 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5820 0 0 0 {name=MP_CAS
W=128
L=3
nf=64
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 5840 -30 0 1 {name=l226 lab=vdd}
C {devices/lab_pin.sym} 5840 30 0 1 {name=l227 lab=vcas_aux}
C {devices/lab_pin.sym} 5800 0 0 0 {name=l228 lab=aux_ref}
C {devices/lab_pin.sym} 5840 0 0 1 {name=l229 lab=vdd}
T {64 LVT units, 23 uA, four times the first cut to lower the vcas_aux impedance, off the DAC node for headroom} 5980 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5820 200 0 0 {name=MN_REP_CAS
W=60
L=0.15
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5840 170 0 1 {name=l230 lab=vcas_aux}
C {devices/lab_pin.sym} 5840 230 0 1 {name=l231 lab=cas_foot}
C {devices/lab_pin.sym} 5800 200 0 0 {name=l232 lab=vcas_aux}
C {devices/lab_pin.sym} 5840 200 0 1 {name=l233 lab=vss}
T {24 cascode fingers, W 2.5 L 0.15, set vcas_aux low enough for MP_CAS at ss cold 1.7 V} 5980 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5820 400 0 0 {name=MN_CAS_AUX
W=120
L=0.15
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5840 370 0 1 {name=l234 lab=cas_foot}
C {devices/lab_pin.sym} 5840 430 0 1 {name=l235 lab=vss}
C {devices/lab_pin.sym} 5800 400 0 0 {name=l236 lab=cas_foot}
C {devices/lab_pin.sym} 5840 400 0 1 {name=l237 lab=vss}
T {24 auxiliary finger copies, W 5 L 0.15, at a sixth of the auxiliary density, so the auxiliary drains sit 0.14 V under vaux at tt} 5980 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5820 600 0 0 {name=MN_OFF_VCAS
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5840 570 0 1 {name=l238 lab=vcas_aux}
C {devices/lab_pin.sym} 5840 630 0 1 {name=l239 lab=vss}
C {devices/lab_pin.sym} 5800 600 0 0 {name=l240 lab=en_b}
C {devices/lab_pin.sym} 5840 600 0 1 {name=l241 lab=vss}
T {vcas_aux low with en low} 5980 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5820 800 0 0 {name=C_VCAS model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 5820 770 0 1 {name=l242 lab=vcas_aux}
C {devices/lab_pin.sym} 5820 830 0 1 {name=l243 lab=vss}
T {7.4 pF decoupling at 10 MHz} 5980 790 0 0 0.2 0.2 {}
