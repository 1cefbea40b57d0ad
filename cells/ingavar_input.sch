v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=rf_in}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=in_p}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=in_n}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=ibias}
C {devices/ipin.sym} -400 -280 0 0 {name=p7 lab=en}
C {sky130_fd_pr/res_high_po.sym} 0 -600 0 0 {name=RLcg
W=5.73
L=13
model=res_high_po
spiceprefix=X
mult=2}
C {devices/lab_pin.sym} 0 -630 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 -570 0 1 {name=l2 lab=in_p}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l3 lab=vss}
T {CG load
2 x 810 ohm
sets CG gain for balance} 30 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 -300 0 0 {name=Mcg
W=50
L=0.15
nf=48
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
C {devices/lab_pin.sym} 0 -330 0 1 {name=l4 lab=in_p}
C {devices/lab_pin.sym} -40 -300 0 0 {name=l5 lab=vg}
C {devices/lab_pin.sym} 0 -270 0 1 {name=l6 lab=rf_in}
C {devices/lab_pin.sym} 0 -300 0 1 {name=l7 lab=vss}
T {CG
1.8 mA, 24 x replica
50 um sets g2 over gm near 2 per volt
(5.7 at 120 um and 1.2 mA), which cuts the
second-order product on in_p and rf_in} 40 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -100 0 0 0 {name=Rsink1
W=5.73
L=16.35
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -100 -30 0 1 {name=l8 lab=rf_in}
C {devices/lab_pin.sym} -100 30 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} -120 0 0 0 {name=l10 lab=vss}
T {CG sink
5 x 1 kohm units in parallel
rf_in at 0.36 V} -70 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=Rsink2
W=5.73
L=16.35
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l11 lab=rf_in}
C {devices/lab_pin.sym} 0 30 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 0 0 0 {name=Rsink3
W=5.73
L=16.35
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 -30 0 1 {name=l14 lab=rf_in}
C {devices/lab_pin.sym} 100 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 80 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 -600 0 0 {name=Mp2
W=96
L=1
nf=24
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
C {devices/lab_pin.sym} 700 -630 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 660 -600 0 0 {name=l18 lab=pg}
C {devices/lab_pin.sym} 700 -570 0 1 {name=l19 lab=vg}
C {devices/lab_pin.sym} 700 -600 0 1 {name=l20 lab=vdd}
T {replica feed
6 x Mp1
75 uA} 740 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 -300 0 0 {name=Mrep
W=2.08
L=0.15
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
C {devices/lab_pin.sym} 700 -330 0 1 {name=l21 lab=vg}
C {devices/lab_pin.sym} 660 -300 0 0 {name=l22 lab=vg}
C {devices/lab_pin.sym} 700 -270 0 1 {name=l23 lab=rep1}
C {devices/lab_pin.sym} 700 -300 0 1 {name=l24 lab=vss}
T {CG replica
2 of the 48 CG fingers} 740 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -100 0 0 {name=Rrep1
W=5.73
L=16.35
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -130 0 1 {name=l25 lab=rep1}
C {devices/lab_pin.sym} 700 -70 0 1 {name=l26 lab=rep2}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l27 lab=vss}
T {replica source resistor
5 x 1 kohm units in series (25 x the sink)} 730 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 -100 0 0 {name=Rrep2
W=5.73
L=16.35
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -130 0 1 {name=l28 lab=rep2}
C {devices/lab_pin.sym} 800 -70 0 1 {name=l29 lab=rep3}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 -100 0 0 {name=Rrep3
W=5.73
L=16.35
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -130 0 1 {name=l31 lab=rep3}
C {devices/lab_pin.sym} 900 -70 0 1 {name=l32 lab=rep4}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 -100 0 0 {name=Rrep4
W=5.73
L=16.35
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -130 0 1 {name=l34 lab=rep4}
C {devices/lab_pin.sym} 1000 -70 0 1 {name=l35 lab=rep5}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 150 0 0 {name=Rrep5
W=5.73
L=16.35
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 120 0 1 {name=l37 lab=rep5}
C {devices/lab_pin.sym} 700 180 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 680 150 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -300 0 0 {name=Cvg model=cap_mim_m3_1 W=30 L=30 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -330 0 1 {name=l49 lab=vg}
C {devices/lab_pin.sym} 1300 -270 0 1 {name=l50 lab=vdd}
T {CG gate decoupling, 14 pF to vdd
rf_in and both CS gates then follow
supply ripple at 10 MHz, which keeps
in_n off it} 1330 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -500 0 0 {name=Cvg_ground model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -530 0 1 {name=lCvggt lab=vg}
C {devices/lab_pin.sym} 1300 -470 0 1 {name=lCvggb lab=vss}
T {CG gate return to vss, 1.8 pF
one unit in nine, for the balance
phase at tt} 1330 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -600 0 0 {name=Mp1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -630 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 2680 -600 0 0 {name=l64 lab=pg}
C {devices/lab_pin.sym} 2720 -570 0 1 {name=l65 lab=pg}
C {devices/lab_pin.sym} 2720 -600 0 1 {name=l66 lab=vdd}
T {PMOS mirror input
12.5 uA
L = 1 for matching} 2760 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -300 0 0 {name=Mbm
W=2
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
C {devices/lab_pin.sym} 2720 -330 0 1 {name=l71 lab=pg}
C {devices/lab_pin.sym} 2680 -300 0 0 {name=l72 lab=ibias}
C {devices/lab_pin.sym} 2720 -270 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 2720 -300 0 1 {name=l74 lab=vss}
T {1/4 of Mbl
12.5 uA} 2760 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -300 0 0 {name=Mbl
W=8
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
C {devices/lab_pin.sym} 3220 -330 0 1 {name=l75 lab=ibias}
C {devices/lab_pin.sym} 3180 -300 0 0 {name=l76 lab=ibias}
C {devices/lab_pin.sym} 3220 -270 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 3220 -300 0 1 {name=l78 lab=vss}
T {ibias input diode
50 uA} 3260 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -600 0 0 {name=Minvp
W=1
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
C {devices/lab_pin.sym} 3820 -630 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 3780 -600 0 0 {name=l86 lab=en}
C {devices/lab_pin.sym} 3820 -570 0 1 {name=l87 lab=enb}
C {devices/lab_pin.sym} 3820 -600 0 1 {name=l88 lab=vdd}
T {en inverter} 3860 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -450 0 0 {name=Minvn
W=0.5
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
C {devices/lab_pin.sym} 3820 -480 0 1 {name=l89 lab=enb}
C {devices/lab_pin.sym} 3780 -450 0 0 {name=l90 lab=en}
C {devices/lab_pin.sym} 3820 -420 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 3820 -450 0 1 {name=l92 lab=vss}
T {en inverter} 3860 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 -600 0 0 {name=Moffp
W=1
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
C {devices/lab_pin.sym} 4320 -630 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 4280 -600 0 0 {name=l94 lab=en}
C {devices/lab_pin.sym} 4320 -570 0 1 {name=l95 lab=pg}
C {devices/lab_pin.sym} 4320 -600 0 1 {name=l96 lab=vdd}
T {off: PMOS gates to vdd} 4360 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -200 0 0 {name=Moffb
W=1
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
C {devices/lab_pin.sym} 3820 -230 0 1 {name=l97 lab=ibias}
C {devices/lab_pin.sym} 3780 -200 0 0 {name=l98 lab=enb}
C {devices/lab_pin.sym} 3820 -170 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 3820 -200 0 1 {name=l100 lab=vss}
T {off: ibias node to vss} 3860 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 -200 0 0 {name=Moffg
W=1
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
C {devices/lab_pin.sym} 4320 -230 0 1 {name=l101 lab=vg}
C {devices/lab_pin.sym} 4280 -200 0 0 {name=l102 lab=enb}
C {devices/lab_pin.sym} 4320 -170 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 4320 -200 0 1 {name=l104 lab=vss}
T {off: CG gate to vss} 4360 -250 0 0 0.2 0.2 {}
C {devices/capa.sym} 4800 -300 0 0 {name=C_wire_rf_in
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 4800 -330 0 1 {name=l109 lab=rf_in}
C {devices/lab_pin.sym} 4800 -270 0 1 {name=l110 lab=vss}
C {devices/capa.sym} 4950 -300 0 0 {name=C_wire_in_p
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 4950 -330 0 1 {name=l111 lab=in_p}
C {devices/lab_pin.sym} 4950 -270 0 1 {name=l112 lab=vss}
C {devices/capa.sym} 5100 -300 0 0 {name=C_wire_in_n
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 5100 -330 0 1 {name=l113 lab=in_n}
C {devices/lab_pin.sym} 5100 -270 0 1 {name=l114 lab=vss}
C {devices/capa.sym} 5250 -300 0 0 {name=C_wire_cs_gp
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 5250 -330 0 1 {name=l115 lab=cs_gp}
C {devices/lab_pin.sym} 5250 -270 0 1 {name=l116 lab=vss}
T {estimated wire loads} 4800 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=Rsink4
W=5.73
L=16.35
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l200 lab=rf_in}
C {devices/lab_pin.sym} 200 30 0 1 {name=l201 lab=vss}
C {devices/lab_pin.sym} 180 0 0 0 {name=l202 lab=vss}
T {} 230 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=Rsink5
W=5.73
L=16.35
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l210 lab=rf_in}
C {devices/lab_pin.sym} 300 30 0 1 {name=l211 lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l212 lab=vss}
T {} 330 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=Mcsp
W=600
L=0.15
nf=120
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
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l220 lab=vdd}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l221 lab=cs_gp}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l222 lab=in_n}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l223 lab=vdd}
T {CS, PMOS quarter
2.9 mA in all four
its own second-order product cancels
the one it amplifies from rf_in,
where an NMOS would add to in_p's
5 um fingers as Mpref} 1860 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1550 -100 0 0 {name=Ccp model=cap_mim_m3_1 W=30 L=30 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 1550 -130 0 1 {name=l230 lab=cs_gp}
C {devices/lab_pin.sym} 1550 -70 0 1 {name=l231 lab=rf_in}
T {PMOS gate coupling
29 pF against the 2400 um gates} 1580 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1750 100 0 0 {name=Rbp
W=0.69
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1750 70 0 1 {name=l240 lab=cs_gp}
C {devices/lab_pin.sym} 1750 130 0 1 {name=l241 lab=pref}
C {devices/lab_pin.sym} 1730 100 0 0 {name=l242 lab=vss}
T {PMOS gate bias
3.4 kohm, small noise at the gate
100 ns with Ccp} 1780 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -600 0 0 {name=Mpref
W=60
L=0.15
nf=12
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
C {devices/lab_pin.sym} 3220 -630 0 1 {name=l250 lab=vdd}
C {devices/lab_pin.sym} 3180 -600 0 0 {name=l251 lab=pref}
C {devices/lab_pin.sym} 3220 -570 0 1 {name=l252 lab=pref}
C {devices/lab_pin.sym} 3220 -600 0 1 {name=l253 lab=vdd}
T {CS mirror reference
12 of the 480 PMOS CS fingers
in_n sits below the reference drain,
so the ratio gives 2.9 mA, not 2} 3260 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 300 0 0 {name=Msink
W=8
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
C {devices/lab_pin.sym} 3220 270 0 1 {name=l260 lab=pref}
C {devices/lab_pin.sym} 3180 300 0 0 {name=l261 lab=ibias}
C {devices/lab_pin.sym} 3220 330 0 1 {name=l262 lab=vss}
C {devices/lab_pin.sym} 3220 300 0 1 {name=l263 lab=vss}
T {CS reference sink
copy of Mbl
50 uA} 3260 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3550 -600 0 0 {name=Cpref model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 3550 -630 0 1 {name=l270 lab=pref}
C {devices/lab_pin.sym} 3550 -570 0 1 {name=l271 lab=vdd}
T {CS bias decoupling
3.6 pF} 3580 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 -450 0 0 {name=Moffq
W=1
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
C {devices/lab_pin.sym} 4320 -480 0 1 {name=l280 lab=vdd}
C {devices/lab_pin.sym} 4280 -450 0 0 {name=l281 lab=en}
C {devices/lab_pin.sym} 4320 -420 0 1 {name=l282 lab=pref}
C {devices/lab_pin.sym} 4320 -450 0 1 {name=l283 lab=vdd}
T {off: CS bias to vdd} 4360 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 -750 0 0 {name=Moffgp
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
C {devices/lab_pin.sym} 4320 -780 0 1 {name=l284 lab=vdd}
C {devices/lab_pin.sym} 4280 -750 0 0 {name=l285 lab=en}
C {devices/lab_pin.sym} 4320 -720 0 1 {name=l286 lab=cs_gp}
C {devices/lab_pin.sym} 4320 -750 0 1 {name=l287 lab=vdd}
T {off: CS gate to vdd at once
through Rbp alone the PMOS
devices conduct for microseconds
4 um adds a few fF to 29 pF} 4360 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -300 0 0 {name=Mcsp2
W=600
L=0.15
nf=120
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
C {devices/lab_pin.sym} 2220 -330 0 1 {name=lMcsp2d lab=vdd}
C {devices/lab_pin.sym} 2180 -300 0 0 {name=lMcsp2g lab=cs_gp}
C {devices/lab_pin.sym} 2220 -270 0 1 {name=lMcsp2s lab=in_n}
C {devices/lab_pin.sym} 2220 -300 0 1 {name=lMcsp2b lab=vdd}
T {CS, PMOS quarter
repeated, as one 240-finger
device finds no model bin} 2260 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -300 0 0 {name=Mcsp3
W=600
L=0.15
nf=120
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
C {devices/lab_pin.sym} 2620 -330 0 1 {name=lMcsp3d lab=vdd}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=lMcsp3g lab=cs_gp}
C {devices/lab_pin.sym} 2620 -270 0 1 {name=lMcsp3s lab=in_n}
C {devices/lab_pin.sym} 2620 -300 0 1 {name=lMcsp3b lab=vdd}
T {CS, PMOS quarter
repeated, as one 240-finger
device finds no model bin} 2660 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -300 0 0 {name=Mcsp4
W=600
L=0.15
nf=120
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
C {devices/lab_pin.sym} 3020 -330 0 1 {name=lMcsp4d lab=vdd}
C {devices/lab_pin.sym} 2980 -300 0 0 {name=lMcsp4g lab=cs_gp}
C {devices/lab_pin.sym} 3020 -270 0 1 {name=lMcsp4s lab=in_n}
C {devices/lab_pin.sym} 3020 -300 0 1 {name=lMcsp4b lab=vdd}
T {CS, PMOS quarter
repeated, as one 240-finger
device finds no model bin} 3060 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=Mcsn
W=160
L=0.15
nf=32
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
C {devices/lab_pin.sym} 1820 270 0 1 {name=lMcsnd lab=in_n}
C {devices/lab_pin.sym} 1780 300 0 0 {name=lMcsng lab=cs_gn}
C {devices/lab_pin.sym} 1820 330 0 1 {name=lMcsns lab=vss}
C {devices/lab_pin.sym} 1820 300 0 1 {name=lMcsnb lab=vss}
T {CS, NMOS in current reuse
160 um at the same current for gm
per noise, its channel noise led F - 1
hot, the wide PMOS still sets the null} 1860 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1550 300 0 0 {name=Ccn model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1550 270 0 1 {name=lCcnt lab=cs_gn}
C {devices/lab_pin.sym} 1550 330 0 1 {name=lCcnb lab=rf_in}
T {NMOS gate coupling
1.8 pF} 1580 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 300 0 0 {name=Rbn
W=0.35
L=3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 270 0 1 {name=lRbnp lab=cs_gn}
C {devices/lab_pin.sym} 1300 330 0 1 {name=lRbnm lab=cs_sense}
C {devices/lab_pin.sym} 1280 300 0 0 {name=lRbnb lab=vss}
T {NMOS gate bias
3.9 kohm, second loop pole
at 22 MHz with Ccn} 1330 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 600 0 0 {name=Rsense
W=0.35
L=3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 570 0 1 {name=lRsensep lab=in_n}
C {devices/lab_pin.sym} 1300 630 0 1 {name=lRsensem lab=cs_sense}
C {devices/lab_pin.sym} 1280 600 0 0 {name=lRsenseb lab=vss}
T {drain sense
3.9 kohm} 1330 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1550 600 0 0 {name=Csense model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1550 570 0 1 {name=lCsenset lab=cs_sense}
C {devices/lab_pin.sym} 1550 630 0 1 {name=lCsenseb lab=vdd}
T {sense filter
1.8 pF, 22 MHz
the loop holds in_n at the NMOS
gate-source voltage and its gain
at 10 MHz keeps the load low there
to vdd, so the NMOS gate follows
supply ripple against the PMOS} 1580 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 -600 0 0 {name=RLcs
W=5.73
L=3.7
model=res_high_po
spiceprefix=X
mult=2}
C {devices/lab_pin.sym} 2100 -630 0 1 {name=lRLcsp lab=in_n}
C {devices/lab_pin.sym} 2100 -570 0 1 {name=lRLcsm lab=cs_load}
C {devices/lab_pin.sym} 2080 -600 0 0 {name=lRLcsb lab=vss}
T {CS load
2 x 280 ohm to a decoupled node
no DC current, so no rail sets in_n} 2130 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -600 0 0 {name=Cload model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -630 0 1 {name=lCloadt lab=cs_load}
C {devices/lab_pin.sym} 2400 -570 0 1 {name=lCloadb lab=vss}
T {CS load decoupling
20 pF, 18 ohm at 433.92 MHz} 2430 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 0 0 0 {name=Moffn
W=1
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
C {devices/lab_pin.sym} 4320 -30 0 1 {name=lMoffnd lab=cs_gn}
C {devices/lab_pin.sym} 4280 0 0 0 {name=lMoffng lab=enb}
C {devices/lab_pin.sym} 4320 30 0 1 {name=lMoffns lab=vss}
C {devices/lab_pin.sym} 4320 0 0 1 {name=lMoffnb lab=vss}
T {off: NMOS CS gate to vss} 4360 -50 0 0 0.2 0.2 {}
C {devices/capa.sym} 5400 -300 0 0 {name=C_wire_cs_gn
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 5400 -330 0 1 {name=lcsgnw lab=cs_gn}
C {devices/lab_pin.sym} 5400 -270 0 1 {name=lcsgnw2 lab=vss}
