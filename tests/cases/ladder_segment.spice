* one ladder segment and the loads with wire resistors named as in Magic's resistance extraction.
* Every strip is 100 ohm under the stand-in model. The upper half has two strips, one behind 1 ohm
* and one behind 3 ohm and 2 ohm, the lower half one strip behind 0.5 ohm.
.subckt ladder_segment vdd vss mid_p mid_n shunt_n0
Rw0 mid_p mid_p__n1 1
Rw1 mid_p mid_p__n2 3
Rw2 shunt_p0__t0 shunt_p0__t1 2
Rw3 shunt_n_side0__t0 shunt_n_side0__t1 0.25
Rw4 mid_n__n1 mid_n 0.5
Rw5 mid_p mid_p__n3 2
Rw6 vdd__t0 vdd 1
Rw7 vdd__t1 vdd 4
Rw8 vss vss__t0 7
X0 mid_p__n1 shunt_p0__t0 vss sky130_fd_pr__res_high_po_5p73 l=1
X1 shunt_p0__t1 mid_p__n2 vss sky130_fd_pr__res_high_po_5p73 l=1
X2 shunt_p0__t0 shunt_n0 shunt_n_side0__t0 vdd sky130_fd_pr__pfet_01v8 ad=0.8 pd=5.3 as=0.8 ps=5.3 w=4.96 l=0.15
X3 shunt_n_side0__t0 shunt_n0 shunt_p0__t1 vdd sky130_fd_pr__pfet_01v8 ad=0.8 pd=5.3 as=0.8 ps=5.3 w=4.96 l=0.15
X4 shunt_n_side0__t1 mid_n__n1 vss sky130_fd_pr__res_high_po_5p73 l=1
X5 mid_p__n3 vdd__t0 vss sky130_fd_pr__res_high_po_5p73 l=1
X6 vdd__t1 mid_n vss sky130_fd_pr__res_high_po_5p73 l=3 m=2
C0 mid_p vss 1f
.ends
