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
L=11
model=res_high_po
spiceprefix=X
mult=2}
C {devices/lab_pin.sym} 0 -630 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 -570 0 1 {name=l2 lab=in_p}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l3 lab=vss}
T {CG load
2 x 700 ohm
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
1.9 mA, 24 x the cell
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
T {constant-gm cell, diode side
2 of the 48 CG fingers at the CG density,
its gate drives the CG} 740 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -100 0 0 {name=Rrep1
W=5.73
L=16.35
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -130 0 1 {name=l25 lab=rep1}
C {devices/lab_pin.sym} 700 -70 0 1 {name=l26 lab=rep2}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l27 lab=vss}
T {diode side source resistor
5 x 1 kohm units in series (25 x the sink)
puts the cell at the CG source level} 730 -170 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -300 0 0 {name=Cvg model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -330 0 1 {name=l49 lab=vg}
C {devices/lab_pin.sym} 1300 -270 0 1 {name=l50 lab=vss}
T {CG gate decoupling
11 pF} 1330 -370 0 0 0.2 0.2 {}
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
L=0.16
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
2.4 mA in all four, L = 0.16 um:
at 0.15 um their output conductance
doubles at ff and the CS gain falls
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
L=0.16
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
its current set by Mz} 3260 -690 0 0 0.2 0.2 {}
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
L=0.16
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
L=0.16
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
L=0.16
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
W=80
L=0.15
nf=16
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
80 um near strong inversion adds
about 22 mS with a small second-order term,
so the wide PMOS still sets the null} 1860 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1550 300 0 0 {name=Ccn model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1550 270 0 1 {name=lCcnt lab=cs_gn}
C {devices/lab_pin.sym} 1550 330 0 1 {name=lCcnb lab=rf_in}
T {NMOS gate coupling
1.8 pF} 1580 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 300 0 0 {name=Rbn
W=0.35
L=2.3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 270 0 1 {name=lRbnp lab=cs_gn}
C {devices/lab_pin.sym} 1300 330 0 1 {name=lRbnm lab=cs_sense}
C {devices/lab_pin.sym} 1280 300 0 0 {name=lRbnb lab=vss}
T {NMOS gate bias
3 kohm, second loop pole
at 29 MHz with Ccn, for 48 degrees
of margin at ss_hot_lowv} 1330 230 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 1550 630 0 1 {name=lCsenseb lab=vss}
T {sense filter
1.8 pF, 22 MHz
the loop holds in_n at the NMOS
gate-source voltage and its gain
at 10 MHz keeps the load low there} 1580 530 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 6000 -300 0 0 {name=Mgm
W=8.32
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
C {devices/lab_pin.sym} 6020 -330 0 1 {name=lgm1 lab=pgm}
C {devices/lab_pin.sym} 5980 -300 0 0 {name=lgm2 lab=vg}
C {devices/lab_pin.sym} 6020 -270 0 1 {name=lgm3 lab=gm_source}
C {devices/lab_pin.sym} 6020 -300 0 1 {name=lgm4 lab=vss}
T {constant-gm cell, wide side
8 CG fingers, 4 x the diode side;
the cell sets 86 uA at tt, and the CG
needs 1.9 mA for its even-order null} 6060 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6020 0 0 0 {name=Rgm
W=5.73
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 6020 -30 0 1 {name=lgm5 lab=gm_source}
C {devices/lab_pin.sym} 6020 30 0 1 {name=lgm6 lab=gm_deg1}
C {devices/lab_pin.sym} 6000 0 0 0 {name=lgm7 lab=vss}
T {constant-gm resistor
one RLcg strip width, 0.63 kohm} 6050 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6120 300 0 0 {name=Rgmdeg1
W=5.73
L=16.35
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 6120 270 0 1 {name=lgm8 lab=gm_deg1}
C {devices/lab_pin.sym} 6120 330 0 1 {name=lgm9 lab=gm_deg2}
C {devices/lab_pin.sym} 6100 300 0 0 {name=lgm10 lab=vss}
T {wide side source resistor
as Rrep1 to Rrep5, so both sides
sit at the CG source level} 6150 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6220 300 0 0 {name=Rgmdeg2
W=5.73
L=16.35
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 6220 270 0 1 {name=lgm11 lab=gm_deg2}
C {devices/lab_pin.sym} 6220 330 0 1 {name=lgm12 lab=gm_deg3}
C {devices/lab_pin.sym} 6200 300 0 0 {name=lgm13 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 6320 300 0 0 {name=Rgmdeg3
W=5.73
L=16.35
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 6320 270 0 1 {name=lgm14 lab=gm_deg3}
C {devices/lab_pin.sym} 6320 330 0 1 {name=lgm15 lab=gm_deg4}
C {devices/lab_pin.sym} 6300 300 0 0 {name=lgm16 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 6420 300 0 0 {name=Rgmdeg4
W=5.73
L=16.35
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 6420 270 0 1 {name=lgm17 lab=gm_deg4}
C {devices/lab_pin.sym} 6420 330 0 1 {name=lgm18 lab=gm_deg5}
C {devices/lab_pin.sym} 6400 300 0 0 {name=lgm19 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 6520 300 0 0 {name=Rgmdeg5
W=5.73
L=16.35
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 6520 270 0 1 {name=lgm20 lab=gm_deg5}
C {devices/lab_pin.sym} 6520 330 0 1 {name=lgm21 lab=vss}
C {devices/lab_pin.sym} 6500 300 0 0 {name=lgm22 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6700 -600 0 0 {name=Mpa
W=32
L=2
nf=8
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
C {devices/lab_pin.sym} 6720 -630 0 1 {name=lgm23 lab=vdd}
C {devices/lab_pin.sym} 6680 -600 0 0 {name=lgm24 lab=pgm}
C {devices/lab_pin.sym} 6720 -570 0 1 {name=lgm25 lab=pgm}
C {devices/lab_pin.sym} 6720 -600 0 1 {name=lgm26 lab=vdd}
T {constant-gm mirror, diode
low threshold, so the wide side
keeps 0.4 V across it at 1.7 V} 6760 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7100 -600 0 0 {name=Mpb
W=32
L=2
nf=8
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
C {devices/lab_pin.sym} 7120 -630 0 1 {name=lgm27 lab=vdd}
C {devices/lab_pin.sym} 7080 -600 0 0 {name=lgm28 lab=pgm}
C {devices/lab_pin.sym} 7120 -570 0 1 {name=lgm29 lab=gm_feed}
C {devices/lab_pin.sym} 7120 -600 0 1 {name=lgm30 lab=vdd}
T {constant-gm mirror, output
feeds the diode side} 7160 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7500 -300 0 0 {name=Mkick
W=2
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
C {devices/lab_pin.sym} 7520 -330 0 1 {name=lgm31 lab=ibias}
C {devices/lab_pin.sym} 7480 -300 0 0 {name=lgm32 lab=vg}
C {devices/lab_pin.sym} 7520 -270 0 1 {name=lgm33 lab=vss}
C {devices/lab_pin.sym} 7520 -300 0 1 {name=lgm34 lab=vss}
T {start-up sense
sinks ibias once vg is up,
which turns Mstart off} 7560 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7900 -300 0 0 {name=Mstart
W=1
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
C {devices/lab_pin.sym} 7920 -330 0 1 {name=lgm35 lab=pgm}
C {devices/lab_pin.sym} 7880 -300 0 0 {name=lgm36 lab=ibias}
C {devices/lab_pin.sym} 7920 -270 0 1 {name=lgm37 lab=vss}
C {devices/lab_pin.sym} 7920 -300 0 1 {name=lgm38 lab=vss}
T {start-up
ibias pulls its gate up while
the cell carries no current} 7960 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8300 -600 0 0 {name=Moffm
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
C {devices/lab_pin.sym} 8320 -630 0 1 {name=lgm39 lab=vdd}
C {devices/lab_pin.sym} 8280 -600 0 0 {name=lgm40 lab=en}
C {devices/lab_pin.sym} 8320 -570 0 1 {name=lgm41 lab=pgm}
C {devices/lab_pin.sym} 8320 -600 0 1 {name=lgm42 lab=vdd}
T {off: cell mirror to vdd} 8360 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6700 -1000 0 0 {name=Mpz
W=32
L=2
nf=8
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
C {devices/lab_pin.sym} 6720 -1030 0 1 {name=lgm43 lab=vdd}
C {devices/lab_pin.sym} 6680 -1000 0 0 {name=lgm44 lab=pgm}
C {devices/lab_pin.sym} 6720 -970 0 1 {name=lgm45 lab=cs_set}
C {devices/lab_pin.sym} 6720 -1000 0 1 {name=lgm46 lab=vdd}
T {CS current reference
a copy of the cell current} 6760 -1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7100 -900 0 0 {name=Mrm
W=3.0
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
C {devices/lab_pin.sym} 7120 -930 0 1 {name=lgm47 lab=cs_set}
C {devices/lab_pin.sym} 7080 -900 0 0 {name=lgm48 lab=cs_sense}
C {devices/lab_pin.sym} 7120 -870 0 1 {name=lgm49 lab=vss}
C {devices/lab_pin.sym} 7120 -900 0 1 {name=lgm50 lab=vss}
T {CS current sense
Mcsn gate voltage and density,
1/27 of its width} 7160 -990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7500 -900 0 0 {name=Mz
W=1.4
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
C {devices/lab_pin.sym} 7520 -930 0 1 {name=lgm51 lab=pref}
C {devices/lab_pin.sym} 7480 -900 0 0 {name=lgm52 lab=cs_set}
C {devices/lab_pin.sym} 7520 -870 0 1 {name=lgm53 lab=vss}
C {devices/lab_pin.sym} 7520 -900 0 1 {name=lgm54 lab=vss}
T {CS reference sink
moves pref until Mrm carries
the copy of the cell current;
its gate sits near in_n} 7560 -990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7900 -900 0 0 {name=Moffz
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
C {devices/lab_pin.sym} 7920 -930 0 1 {name=lgm55 lab=cs_set}
C {devices/lab_pin.sym} 7880 -900 0 0 {name=lgm56 lab=enb}
C {devices/lab_pin.sym} 7920 -870 0 1 {name=lgm57 lab=vss}
C {devices/lab_pin.sym} 7920 -900 0 1 {name=lgm58 lab=vss}
T {off: CS reference to vss} 7960 -990 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 8300 -900 0 0 {name=Cz model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 8300 -930 0 1 {name=lgm59 lab=cs_set}
C {devices/lab_pin.sym} 8300 -870 0 1 {name=lgm60 lab=vss}
T {CS current loop pole
11 pF} 8330 -970 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 9200 -300 0 0 {name=Rloop
W=5.73
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 9200 -330 0 1 {name=lloop1 lab=gm_feed}
C {devices/lab_pin.sym} 9200 -270 0 1 {name=lloop2 lab=vg}
C {devices/lab_pin.sym} 9180 -300 0 0 {name=lloop3 lab=vss}
T {cell loop probe point
about 180 ohm against the 1.5 kohm
of the diode side; the loop bench
opens it for Tian's probe} 9230 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 9600 -300 0 0 {name=Cinp model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 9600 -330 0 1 {name=linp1 lab=in_p}
C {devices/lab_pin.sym} 9600 -270 0 1 {name=linp2 lab=vss}
T {CG output trim
about 0.1 pF, sets the balance
phase at tt near zero} 9630 -370 0 0 0.2 0.2 {}
