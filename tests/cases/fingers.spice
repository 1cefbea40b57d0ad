* three fingers of one transistor, the middle one drawn with drain and source swapped, and a transistor of another size
.subckt pair d g s vss
X0 d g s vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=3 as=0.8 ps=6 w=2 l=0.15
X1 s g d vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=6 as=0.4 ps=3 w=2 l=0.15
X2 d g s vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=3 as=1.1 ps=7.5 w=2 l=0.15
X3 d g s vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=3 as=0.4 ps=3 w=1 l=0.15
X4 d s vss sky130_fd_pr__res_high_po_5p73 l=2
C0 d vss 1.5f
.ends
