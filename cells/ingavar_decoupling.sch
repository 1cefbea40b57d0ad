v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {100 units of 31 x 31 um, each a MIM plate over one NMOS, about 0.1 mm2 in all} -400 -460 0 0 0.2 0.2 {}
T {MIM, 100 plates of 30 x 30 um, 182 pF, no series resistance, carries 433.92 and 870 MHz} 0 -460 0 0 0.2 0.2 {}
T {NMOS gate capacitance, 5 fingers of 28 x 5 um per unit, 553 pF at 7.9 fF/um2} 400 -460 0 0 0.2 0.2 {}
T {The NMOS array sits behind 0.8 ohm, near the square root of the package's 1.5 nH over 735 pF,
so the resonance of the bond wires with the whole array stays damped.} 400 -420 0 0 0.2 0.2 {}
T {damping, 160 strips of 5.73 x 1 um in parallel, 0.81 ohm} 800 -460 0 0 0.2 0.2 {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -570 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=Cplate model=cap_mim_m3_1 W=30 L=30 MF=100 spiceprefix=X}
C {devices/lab_pin.sym} 0 -330 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 -270 0 1 {name=l2 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 380 -300 0 0 {name=Mgate
W=140
L=5
nf=5
mult=100
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -330 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 360 -300 0 0 {name=l4 lab=damp}
C {devices/lab_pin.sym} 400 -270 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 400 -300 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 -300 0 0 {name=Rdamp
W=5.73
L=1
model=res_high_po
spiceprefix=X
mult=160}
C {devices/lab_pin.sym} 800 -330 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 800 -270 0 1 {name=l8 lab=damp}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l9 lab=vss}
