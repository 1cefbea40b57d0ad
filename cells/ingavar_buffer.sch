v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable inverter, minimum size} -400 -460 0 0 0.2 0.2 {}
T {bias diode, two 4 um fingers at 44 uA} -400 -40 0 0 0.2 0.2 {}
T {followers, 48 x 4 um at 0.79 mA, 1.01 mA at trim code 7, wide for gm since their noise reaches the output directly} 0 -460 0 0 0.2 0.2 {}
T {headers open the follower drains with en low} 0 -420 0 0 0.2 0.2 {}
T {sinks, 36 fingers of the bias diode, 0.79 mA each} 0 80 0 0 0.2 0.2 {}
T {pull-downs hold the outputs low when off} 400 80 0 0 0.2 0.2 {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -570 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -540 0 0 {name=p3 lab=mid_p}
C {devices/ipin.sym} -600 -510 0 0 {name=p4 lab=mid_n}
C {devices/opin.sym} -600 -480 0 0 {name=p5 lab=out_p}
C {devices/opin.sym} -600 -450 0 0 {name=p6 lab=out_n}
C {devices/ipin.sym} -600 -420 0 0 {name=p7 lab=ibias}
C {devices/ipin.sym} -600 -390 0 0 {name=p8 lab=en}
C {sky130_fd_pr/pfet_01v8.sym} -300 -360 0 0 {name=M1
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
C {devices/lab_pin.sym} -280 -390 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -320 -360 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} -280 -330 0 0 {name=l3 lab=en_b}
C {devices/lab_pin.sym} -280 -360 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 -240 0 0 {name=M2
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
C {devices/lab_pin.sym} -280 -270 0 0 {name=l5 lab=en_b}
C {devices/lab_pin.sym} -320 -240 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} -280 -210 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} -280 -240 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=M3
W=8
L=0.5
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
C {devices/lab_pin.sym} -280 -30 0 0 {name=l9 lab=ibias}
C {devices/lab_pin.sym} -320 0 0 0 {name=l10 lab=ibias}
C {devices/lab_pin.sym} -280 30 0 0 {name=l11 lab=degen_ref}
C {devices/lab_pin.sym} -280 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -360 0 0 {name=M4
W=24
L=0.15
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
C {devices/lab_pin.sym} 120 -390 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 80 -360 0 0 {name=l14 lab=en_b}
C {devices/lab_pin.sym} 120 -330 0 0 {name=l15 lab=drain_p}
C {devices/lab_pin.sym} 120 -360 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=M5
W=192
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
C {devices/lab_pin.sym} 120 -230 0 0 {name=l17 lab=drain_p}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l18 lab=mid_p}
C {devices/lab_pin.sym} 120 -170 0 0 {name=l19 lab=out_p}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M6
W=144
L=0.5
nf=36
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
C {devices/lab_pin.sym} 120 -30 0 0 {name=l21 lab=out_p}
C {devices/lab_pin.sym} 80 0 0 0 {name=l22 lab=ibias}
C {devices/lab_pin.sym} 120 30 0 0 {name=l23 lab=degen_p}
C {devices/lab_pin.sym} 120 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -360 0 0 {name=M7
W=24
L=0.15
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
C {devices/lab_pin.sym} 320 -390 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 280 -360 0 0 {name=l26 lab=en_b}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l27 lab=drain_n}
C {devices/lab_pin.sym} 320 -360 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=M8
W=192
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
C {devices/lab_pin.sym} 320 -230 0 0 {name=l29 lab=drain_n}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l30 lab=mid_n}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l31 lab=out_n}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M9
W=144
L=0.5
nf=36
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
C {devices/lab_pin.sym} 320 -30 0 0 {name=l33 lab=out_n}
C {devices/lab_pin.sym} 280 0 0 0 {name=l34 lab=ibias}
C {devices/lab_pin.sym} 320 30 0 0 {name=l35 lab=degen_n}
C {devices/lab_pin.sym} 320 0 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M10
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
C {devices/lab_pin.sym} 520 -30 0 0 {name=l37 lab=out_p}
C {devices/lab_pin.sym} 480 0 0 0 {name=l38 lab=en_b}
C {devices/lab_pin.sym} 520 30 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 520 0 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 650 0 0 0 {name=M11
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
C {devices/lab_pin.sym} 670 -30 0 0 {name=l41 lab=out_n}
C {devices/lab_pin.sym} 630 0 0 0 {name=l42 lab=en_b}
C {devices/lab_pin.sym} 670 30 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 670 0 0 0 {name=l44 lab=vss}
C {devices/capa.sym} 800 -200 0 0 {name=C_wire_out_p
m=1
value=20f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 800 -230 0 0 {name=l45 lab=out_p}
C {devices/lab_pin.sym} 800 -170 0 0 {name=l46 lab=vss}
C {devices/capa.sym} 900 -200 0 0 {name=C_wire_out_n
m=1
value=20f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 900 -230 0 0 {name=l47 lab=out_n}
C {devices/lab_pin.sym} 900 -170 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -280 200 0 0 {name=Rdegen_ref
W=1.41
L=10.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -280 170 0 1 {name=l60 lab=degen_ref}
C {devices/lab_pin.sym} -280 230 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} -300 200 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 120 200 0 0 {name=Rdegen_p
W=5.73
L=4.0
model=res_high_po
spiceprefix=X
mult=2}
C {devices/lab_pin.sym} 120 170 0 1 {name=l63 lab=degen_p}
C {devices/lab_pin.sym} 120 230 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 100 200 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 200 0 0 {name=Rdegen_n
W=5.73
L=4.0
model=res_high_po
spiceprefix=X
mult=2}
C {devices/lab_pin.sym} 320 170 0 1 {name=l66 lab=degen_n}
C {devices/lab_pin.sym} 320 230 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 300 200 0 0 {name=l68 lab=vss}
T {bias diode degeneration, 18 x the sink's} -400 260 0 0 0.2 0.2 {}
T {sink degeneration, about 150 ohm, halves the sink's noise current at 0.13 V more drop} 100 260 0 0 0.2 0.2 {}
