v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -1400 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -1400 -360 0 0 {name=p3 lab=in_p}
C {devices/ipin.sym} -1400 -340 0 0 {name=p4 lab=in_n}
C {devices/opin.sym} -1400 -320 0 0 {name=p5 lab=mid_p}
C {devices/opin.sym} -1400 -300 0 0 {name=p6 lab=mid_n}
C {devices/ipin.sym} -1400 -280 0 0 {name=p7 lab=vaux}
C {devices/ipin.sym} -1400 -260 0 0 {name=p8 lab=vcas_aux}
C {devices/ipin.sym} -1400 -240 0 0 {name=p9 lab=vcm_main}
C {devices/ipin.sym} -1400 -220 0 0 {name=p10 lab=itail}
C {devices/ipin.sym} -1400 -200 0 0 {name=p11 lab=shunt_n0}
C {devices/ipin.sym} -1400 -180 0 0 {name=p12 lab=shunt_n1}
C {devices/ipin.sym} -1400 -160 0 0 {name=p13 lab=shunt_n2}
C {devices/ipin.sym} -1400 -140 0 0 {name=p14 lab=shunt_n3}
C {devices/ipin.sym} -1400 -120 0 0 {name=p15 lab=shunt_n4}
C {devices/ipin.sym} -1400 -100 0 0 {name=p16 lab=shunt_n5}
C {devices/ipin.sym} -1400 -80 0 0 {name=p17 lab=shunt_n6}
C {devices/ipin.sym} -1400 -60 0 0 {name=p18 lab=shunt_n7}
C {devices/ipin.sym} -1400 -40 0 0 {name=p19 lab=shunt_n8}
C {devices/ipin.sym} -1400 -20 0 0 {name=p20 lab=shunt_n9}
C {devices/ipin.sym} -1400 0 0 0 {name=p21 lab=shunt_n10}
C {devices/ipin.sym} -1400 20 0 0 {name=p22 lab=shunt_n11}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l23 lab=mid_n}
C {devices/lab_pin.sym} 20 30 0 0 {name=l24 lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l25 lab=gate_main_p}
C {devices/lab_pin.sym} 20 0 0 0 {name=l26 lab=vss}
T {main pair, 8 fingers of 5 um, 9.2 mS at 0.73 mA, low overdrive} -40 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M2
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
C {devices/lab_pin.sym} 720 -30 0 0 {name=l27 lab=mid_p}
C {devices/lab_pin.sym} 720 30 0 0 {name=l28 lab=tail}
C {devices/lab_pin.sym} 680 0 0 0 {name=l29 lab=gate_main_n}
C {devices/lab_pin.sym} 720 0 0 0 {name=l30 lab=vss}
T {matches M1} 660 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 300 0 0 {name=M3
W=480
L=1
nf=60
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
C {devices/lab_pin.sym} 370 270 0 0 {name=l31 lab=tail}
C {devices/lab_pin.sym} 370 330 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 330 300 0 0 {name=l33 lab=itail}
C {devices/lab_pin.sym} 370 300 0 0 {name=l34 lab=vss}
T {tail, 30 times the diode, 60 fingers of 8 um in two rows about the axis} 310 210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -350 300 0 0 {name=M4
W=16
L=1
nf=2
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
C {devices/lab_pin.sym} -330 270 0 0 {name=l35 lab=itail}
C {devices/lab_pin.sym} -330 330 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} -370 300 0 0 {name=l37 lab=itail}
C {devices/lab_pin.sym} -330 300 0 0 {name=l38 lab=vss}
T {mirror diode, one 8 um finger in each tail row, long for mirror accuracy} -390 210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M5
W=270
L=0.15
nf=54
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
C {devices/lab_pin.sym} 1420 270 0 0 {name=l39 lab=aux_drain_p}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l41 lab=gate_aux_p}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l42 lab=vss}
T {auxiliary, 54 fingers of 5 um, 325 uA near threshold, g3 cancels the main pair} 1360 210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=M6
W=270
L=0.15
nf=54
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
C {devices/lab_pin.sym} 2120 270 0 0 {name=l43 lab=aux_drain_n}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l45 lab=gate_aux_n}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l46 lab=vss}
T {matches M5} 2060 210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M7
W=135
L=0.15
nf=54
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
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l47 lab=mid_n}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l48 lab=aux_drain_p}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l49 lab=vcas_aux}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l50 lab=vss}
T {cascode, 54 fingers of 2.5 um, holds the auxiliary drain at the replica level} 1360 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M8
W=135
L=0.15
nf=54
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
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l51 lab=mid_p}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l52 lab=aux_drain_n}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l53 lab=vcas_aux}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l54 lab=vss}
T {matches M7} 2060 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=R1
W=5.73
L=2.53
model=res_high_po
spiceprefix=X
mult=2}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l56 lab=mid_p}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l57 lab=vss}
T {load, 108 ohm, sets +3 dB at code 0} -40 -390 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 700 -300 0 0 {name=R2
W=5.73
L=2.53
model=res_high_po
spiceprefix=X
mult=2}
C {devices/lab_pin.sym} 700 -330 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 700 -270 0 0 {name=l59 lab=mid_n}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l60 lab=vss}
T {matches R1} 660 -390 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1000 700 0 0 {name=C1 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1000 670 0 0 {name=l61 lab=in_p}
C {devices/lab_pin.sym} -1000 730 0 0 {name=l62 lab=gate_main_p}
T {main coupling, 2.0 pF, 13.6 ns with R3} -1040 610 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1000 1000 0 0 {name=C2 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1000 970 0 0 {name=l63 lab=in_n}
C {devices/lab_pin.sym} -1000 1030 0 0 {name=l64 lab=gate_main_n}
T {matches C1} -1040 910 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -500 700 0 0 {name=R3
W=0.69
L=12.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -500 670 0 0 {name=l65 lab=vcm_main}
C {devices/lab_pin.sym} -500 730 0 0 {name=l66 lab=gate_main_p}
C {devices/lab_pin.sym} -520 700 0 0 {name=l67 lab=vss}
T {main gate bias, 6.5 kohm} -540 610 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -500 1000 0 0 {name=R4
W=0.69
L=12.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -500 970 0 0 {name=l68 lab=vcm_main}
C {devices/lab_pin.sym} -500 1030 0 0 {name=l69 lab=gate_main_n}
C {devices/lab_pin.sym} -520 1000 0 0 {name=l70 lab=vss}
T {matches R3} -540 910 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 700 0 0 {name=C3 model=cap_mim_m3_1 W=35 L=35 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 400 670 0 0 {name=l71 lab=in_p}
C {devices/lab_pin.sym} 400 730 0 0 {name=l72 lab=gate_aux_p}
T {auxiliary coupling, 4.9 pF, large against the gate} 360 610 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1000 0 0 {name=C4 model=cap_mim_m3_1 W=35 L=35 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 400 970 0 0 {name=l73 lab=in_n}
C {devices/lab_pin.sym} 400 1030 0 0 {name=l74 lab=gate_aux_n}
T {matches C3} 360 910 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1100 700 0 0 {name=R5
W=1.41
L=9.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 670 0 0 {name=l75 lab=vaux}
C {devices/lab_pin.sym} 1100 730 0 0 {name=l76 lab=gate_aux_p}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l77 lab=vss}
T {auxiliary gate bias, 2.5 kohm, 14 ns with C3} 1060 610 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1100 1000 0 0 {name=R6
W=1.41
L=9.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 970 0 0 {name=l78 lab=vaux}
C {devices/lab_pin.sym} 1100 1030 0 0 {name=l79 lab=gate_aux_n}
C {devices/lab_pin.sym} 1080 1000 0 0 {name=l80 lab=vss}
T {matches R5} 1060 910 0 0 0.25 0.25 {}
T {shunt ladder, each segment sized from the AC gain at 433.92 MHz with the rest of the ladder in place} 2800 -500 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2800 -300 0 0 {name=R10
W=5.73
L=3.261
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2800 -330 0 0 {name=l81 lab=mid_p}
C {devices/lab_pin.sym} 2800 -270 0 0 {name=l82 lab=shunt_p0}
C {devices/lab_pin.sym} 2780 -300 0 0 {name=l83 lab=vss}
T {segment 0 half, 256.8 ohm} 2760 -390 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=M10
W=17.85
L=0.15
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
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l84 lab=shunt_p0}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l85 lab=shunt_n_side0}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l86 lab=shunt_n0}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l87 lab=vdd}
T {switch, 45 % of its resistors, small for the mid-node capacitance} 2760 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2800 300 0 0 {name=R11
W=5.73
L=3.261
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2800 270 0 0 {name=l88 lab=shunt_n_side0}
C {devices/lab_pin.sym} 2800 330 0 0 {name=l89 lab=mid_n}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l90 lab=vss}
T {matches the upper half} 2760 210 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 3250 -300 0 0 {name=R12
W=5.73
L=2.372
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3250 -330 0 0 {name=l91 lab=mid_p}
C {devices/lab_pin.sym} 3250 -270 0 0 {name=l92 lab=shunt_p1}
C {devices/lab_pin.sym} 3230 -300 0 0 {name=l93 lab=vss}
T {segment 1 half, 206.4 ohm} 3210 -390 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3250 0 0 0 {name=M11
W=22.2
L=0.15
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
C {devices/lab_pin.sym} 3270 -30 0 0 {name=l94 lab=shunt_p1}
C {devices/lab_pin.sym} 3270 30 0 0 {name=l95 lab=shunt_n_side1}
C {devices/lab_pin.sym} 3230 0 0 0 {name=l96 lab=shunt_n1}
C {devices/lab_pin.sym} 3270 0 0 0 {name=l97 lab=vdd}
T {switch, 45 % of its resistors, small for the mid-node capacitance} 3210 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 3250 300 0 0 {name=R13
W=5.73
L=2.372
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3250 270 0 0 {name=l98 lab=shunt_n_side1}
C {devices/lab_pin.sym} 3250 330 0 0 {name=l99 lab=mid_n}
C {devices/lab_pin.sym} 3230 300 0 0 {name=l100 lab=vss}
T {matches the upper half} 3210 210 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 3700 -300 0 0 {name=R14
W=5.73
L=1.644
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3700 -330 0 0 {name=l101 lab=mid_p}
C {devices/lab_pin.sym} 3700 -270 0 0 {name=l102 lab=shunt_p2}
C {devices/lab_pin.sym} 3680 -300 0 0 {name=l103 lab=vss}
T {segment 2 half, 165.2 ohm} 3660 -390 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 0 0 0 {name=M12
W=27.74
L=0.15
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
C {devices/lab_pin.sym} 3720 -30 0 0 {name=l104 lab=shunt_p2}
C {devices/lab_pin.sym} 3720 30 0 0 {name=l105 lab=shunt_n_side2}
C {devices/lab_pin.sym} 3680 0 0 0 {name=l106 lab=shunt_n2}
C {devices/lab_pin.sym} 3720 0 0 0 {name=l107 lab=vdd}
T {switch, 45 % of its resistors, small for the mid-node capacitance} 3660 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 3700 300 0 0 {name=R15
W=5.73
L=1.644
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3700 270 0 0 {name=l108 lab=shunt_n_side2}
C {devices/lab_pin.sym} 3700 330 0 0 {name=l109 lab=mid_n}
C {devices/lab_pin.sym} 3680 300 0 0 {name=l110 lab=vss}
T {matches the upper half} 3660 210 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 4150 -300 0 0 {name=R16
W=5.73
L=1.051
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4150 -330 0 0 {name=l111 lab=mid_p}
C {devices/lab_pin.sym} 4150 -270 0 0 {name=l112 lab=shunt_p3}
C {devices/lab_pin.sym} 4130 -300 0 0 {name=l113 lab=vss}
T {segment 3 half, 131.7 ohm} 4110 -390 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4150 0 0 0 {name=M13
W=34.82
L=0.15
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
C {devices/lab_pin.sym} 4170 -30 0 0 {name=l114 lab=shunt_p3}
C {devices/lab_pin.sym} 4170 30 0 0 {name=l115 lab=shunt_n_side3}
C {devices/lab_pin.sym} 4130 0 0 0 {name=l116 lab=shunt_n3}
C {devices/lab_pin.sym} 4170 0 0 0 {name=l117 lab=vdd}
T {switch, 45 % of its resistors, small for the mid-node capacitance} 4110 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 4150 300 0 0 {name=R17
W=5.73
L=1.051
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4150 270 0 0 {name=l118 lab=shunt_n_side3}
C {devices/lab_pin.sym} 4150 330 0 0 {name=l119 lab=mid_n}
C {devices/lab_pin.sym} 4130 300 0 0 {name=l120 lab=vss}
T {matches the upper half} 4110 210 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 4600 -300 0 0 {name=R18
W=5.73
L=0.577
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4600 -330 0 0 {name=l121 lab=mid_p}
C {devices/lab_pin.sym} 4600 -270 0 0 {name=l122 lab=shunt_p4}
C {devices/lab_pin.sym} 4580 -300 0 0 {name=l123 lab=vss}
T {segment 4 half, 104.7 ohm} 4560 -390 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 0 0 0 {name=M14
W=43.75
L=0.15
nf=9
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
C {devices/lab_pin.sym} 4620 -30 0 0 {name=l124 lab=shunt_p4}
C {devices/lab_pin.sym} 4620 30 0 0 {name=l125 lab=shunt_n_side4}
C {devices/lab_pin.sym} 4580 0 0 0 {name=l126 lab=shunt_n4}
C {devices/lab_pin.sym} 4620 0 0 0 {name=l127 lab=vdd}
T {switch, 45 % of its resistors, small for the mid-node capacitance} 4560 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 4600 300 0 0 {name=R19
W=5.73
L=0.577
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4600 270 0 0 {name=l128 lab=shunt_n_side4}
C {devices/lab_pin.sym} 4600 330 0 0 {name=l129 lab=mid_n}
C {devices/lab_pin.sym} 4580 300 0 0 {name=l130 lab=vss}
T {matches the upper half} 4560 210 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 5050 -300 0 0 {name=R20
W=5.73
L=1.678
model=res_high_po
spiceprefix=X
mult=2}
C {devices/lab_pin.sym} 5050 -330 0 0 {name=l131 lab=mid_p}
C {devices/lab_pin.sym} 5050 -270 0 0 {name=l132 lab=shunt_p5}
C {devices/lab_pin.sym} 5030 -300 0 0 {name=l133 lab=vss}
T {segment 5 half, 83.6 ohm} 5010 -390 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 5050 0 0 0 {name=M15
W=54.85
L=0.15
nf=11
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
C {devices/lab_pin.sym} 5070 -30 0 0 {name=l134 lab=shunt_p5}
C {devices/lab_pin.sym} 5070 30 0 0 {name=l135 lab=shunt_n_side5}
C {devices/lab_pin.sym} 5030 0 0 0 {name=l136 lab=shunt_n5}
C {devices/lab_pin.sym} 5070 0 0 0 {name=l137 lab=vdd}
T {switch, 45 % of its resistors, small for the mid-node capacitance} 5010 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 5050 300 0 0 {name=R21
W=5.73
L=1.678
model=res_high_po
spiceprefix=X
mult=2}
C {devices/lab_pin.sym} 5050 270 0 0 {name=l138 lab=shunt_n_side5}
C {devices/lab_pin.sym} 5050 330 0 0 {name=l139 lab=mid_n}
C {devices/lab_pin.sym} 5030 300 0 0 {name=l140 lab=vss}
T {matches the upper half} 5010 210 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2800 700 0 0 {name=R22
W=5.73
L=1.068
model=res_high_po
spiceprefix=X
mult=2}
C {devices/lab_pin.sym} 2800 670 0 0 {name=l141 lab=mid_p}
C {devices/lab_pin.sym} 2800 730 0 0 {name=l142 lab=shunt_p6}
C {devices/lab_pin.sym} 2780 700 0 0 {name=l143 lab=vss}
T {segment 6 half, 66.3 ohm} 2760 610 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1000 0 0 {name=M16
W=69.14
L=0.15
nf=15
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
C {devices/lab_pin.sym} 2820 970 0 0 {name=l144 lab=shunt_p6}
C {devices/lab_pin.sym} 2820 1030 0 0 {name=l145 lab=shunt_n_side6}
C {devices/lab_pin.sym} 2780 1000 0 0 {name=l146 lab=shunt_n6}
C {devices/lab_pin.sym} 2820 1000 0 0 {name=l147 lab=vdd}
T {switch, 45 % of its resistors, small for the mid-node capacitance} 2760 910 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2800 1300 0 0 {name=R23
W=5.73
L=1.068
model=res_high_po
spiceprefix=X
mult=2}
C {devices/lab_pin.sym} 2800 1270 0 0 {name=l148 lab=shunt_n_side6}
C {devices/lab_pin.sym} 2800 1330 0 0 {name=l149 lab=mid_n}
C {devices/lab_pin.sym} 2780 1300 0 0 {name=l150 lab=vss}
T {matches the upper half} 2760 1210 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 3250 700 0 0 {name=R24
W=5.73
L=0.594
model=res_high_po
spiceprefix=X
mult=2}
C {devices/lab_pin.sym} 3250 670 0 0 {name=l151 lab=mid_p}
C {devices/lab_pin.sym} 3250 730 0 0 {name=l152 lab=shunt_p7}
C {devices/lab_pin.sym} 3230 700 0 0 {name=l153 lab=vss}
T {segment 7 half, 52.8 ohm} 3210 610 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3250 1000 0 0 {name=M17
W=86.7
L=0.15
nf=19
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
C {devices/lab_pin.sym} 3270 970 0 0 {name=l154 lab=shunt_p7}
C {devices/lab_pin.sym} 3270 1030 0 0 {name=l155 lab=shunt_n_side7}
C {devices/lab_pin.sym} 3230 1000 0 0 {name=l156 lab=shunt_n7}
C {devices/lab_pin.sym} 3270 1000 0 0 {name=l157 lab=vdd}
T {switch, 45 % of its resistors, small for the mid-node capacitance} 3210 910 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 3250 1300 0 0 {name=R25
W=5.73
L=0.594
model=res_high_po
spiceprefix=X
mult=2}
C {devices/lab_pin.sym} 3250 1270 0 0 {name=l158 lab=shunt_n_side7}
C {devices/lab_pin.sym} 3250 1330 0 0 {name=l159 lab=mid_n}
C {devices/lab_pin.sym} 3230 1300 0 0 {name=l160 lab=vss}
T {matches the upper half} 3210 1210 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 3700 700 0 0 {name=R26
W=5.73
L=0.95
model=res_high_po
spiceprefix=X
mult=3}
C {devices/lab_pin.sym} 3700 670 0 0 {name=l161 lab=mid_p}
C {devices/lab_pin.sym} 3700 730 0 0 {name=l162 lab=shunt_p8}
C {devices/lab_pin.sym} 3680 700 0 0 {name=l163 lab=vss}
T {segment 8 half, 42.0 ohm} 3660 610 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 1000 0 0 {name=M18
W=109.24
L=0.15
nf=23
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
C {devices/lab_pin.sym} 3720 970 0 0 {name=l164 lab=shunt_p8}
C {devices/lab_pin.sym} 3720 1030 0 0 {name=l165 lab=shunt_n_side8}
C {devices/lab_pin.sym} 3680 1000 0 0 {name=l166 lab=shunt_n8}
C {devices/lab_pin.sym} 3720 1000 0 0 {name=l167 lab=vdd}
T {switch, 45 % of its resistors, small for the mid-node capacitance} 3660 910 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 3700 1300 0 0 {name=R27
W=5.73
L=0.95
model=res_high_po
spiceprefix=X
mult=3}
C {devices/lab_pin.sym} 3700 1270 0 0 {name=l168 lab=shunt_n_side8}
C {devices/lab_pin.sym} 3700 1330 0 0 {name=l169 lab=mid_n}
C {devices/lab_pin.sym} 3680 1300 0 0 {name=l170 lab=vss}
T {matches the upper half} 3660 1210 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 4150 700 0 0 {name=R28
W=5.73
L=1.058
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 4150 670 0 0 {name=l171 lab=mid_p}
C {devices/lab_pin.sym} 4150 730 0 0 {name=l172 lab=shunt_p9}
C {devices/lab_pin.sym} 4130 700 0 0 {name=l173 lab=vss}
T {segment 9 half, 33.4 ohm} 4110 610 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4150 1000 0 0 {name=M19
W=137.54
L=0.15
nf=29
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
C {devices/lab_pin.sym} 4170 970 0 0 {name=l174 lab=shunt_p9}
C {devices/lab_pin.sym} 4170 1030 0 0 {name=l175 lab=shunt_n_side9}
C {devices/lab_pin.sym} 4130 1000 0 0 {name=l176 lab=shunt_n9}
C {devices/lab_pin.sym} 4170 1000 0 0 {name=l177 lab=vdd}
T {switch, 45 % of its resistors, small for the mid-node capacitance} 4110 910 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 4150 1300 0 0 {name=R29
W=5.73
L=1.058
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 4150 1270 0 0 {name=l178 lab=shunt_n_side9}
C {devices/lab_pin.sym} 4150 1330 0 0 {name=l179 lab=mid_n}
C {devices/lab_pin.sym} 4130 1300 0 0 {name=l180 lab=vss}
T {matches the upper half} 4110 1210 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 4600 700 0 0 {name=R30
W=5.73
L=0.594
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 4600 670 0 0 {name=l181 lab=mid_p}
C {devices/lab_pin.sym} 4600 730 0 0 {name=l182 lab=shunt_p10}
C {devices/lab_pin.sym} 4580 700 0 0 {name=l183 lab=vss}
T {segment 10 half, 26.4 ohm} 4560 610 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 1000 0 0 {name=M20
W=173.4
L=0.15
nf=35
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
C {devices/lab_pin.sym} 4620 970 0 0 {name=l184 lab=shunt_p10}
C {devices/lab_pin.sym} 4620 1030 0 0 {name=l185 lab=shunt_n_side10}
C {devices/lab_pin.sym} 4580 1000 0 0 {name=l186 lab=shunt_n10}
C {devices/lab_pin.sym} 4620 1000 0 0 {name=l187 lab=vdd}
T {switch, 45 % of its resistors, small for the mid-node capacitance} 4560 910 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 4600 1300 0 0 {name=R31
W=5.73
L=0.594
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 4600 1270 0 0 {name=l188 lab=shunt_n_side10}
C {devices/lab_pin.sym} 4600 1330 0 0 {name=l189 lab=mid_n}
C {devices/lab_pin.sym} 4580 1300 0 0 {name=l190 lab=vss}
T {matches the upper half} 4560 1210 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 5050 700 0 0 {name=R32
W=5.73
L=0.586
model=res_high_po
spiceprefix=X
mult=5}
C {devices/lab_pin.sym} 5050 670 0 0 {name=l191 lab=mid_p}
C {devices/lab_pin.sym} 5050 730 0 0 {name=l192 lab=shunt_p11}
C {devices/lab_pin.sym} 5030 700 0 0 {name=l193 lab=vss}
T {segment 11 half, 21.1 ohm} 5010 610 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 5050 1000 0 0 {name=M21
W=217.73
L=0.15
nf=45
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
C {devices/lab_pin.sym} 5070 970 0 0 {name=l194 lab=shunt_p11}
C {devices/lab_pin.sym} 5070 1030 0 0 {name=l195 lab=shunt_n_side11}
C {devices/lab_pin.sym} 5030 1000 0 0 {name=l196 lab=shunt_n11}
C {devices/lab_pin.sym} 5070 1000 0 0 {name=l197 lab=vdd}
T {switch, 45 % of its resistors, small for the mid-node capacitance} 5010 910 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 5050 1300 0 0 {name=R33
W=5.73
L=0.586
model=res_high_po
spiceprefix=X
mult=5}
C {devices/lab_pin.sym} 5050 1270 0 0 {name=l198 lab=shunt_n_side11}
C {devices/lab_pin.sym} 5050 1330 0 0 {name=l199 lab=mid_n}
C {devices/lab_pin.sym} 5030 1300 0 0 {name=l200 lab=vss}
T {matches the upper half} 5010 1210 0 0 0.25 0.25 {}
