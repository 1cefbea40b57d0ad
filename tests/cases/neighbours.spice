* mid nodes with unlabelled switch nodes, as the project's own extraction writes them
.subckt neighbours vdd vss mid_p mid_n gate_main_p gate_main_n shunt_n0
X0 m1_10_20# shunt_n0 m1_30_40# vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
X1 m1_10_20# mid_p vss sky130_fd_pr__res_high_po_5p73 l=1
X2 mid_n m1_30_40# vss sky130_fd_pr__res_high_po_5p73 l=1
C0 mid_p vss 10f
C1 mid_n vss 10.5f
C2 mid_p gate_main_n 2f
C3 mid_n gate_main_p 2f
C4 mid_p m1_10_20# 1f
C5 mid_n m1_30_40# 1.01f
C6 mid_p mid_n 0.3f
C7 mid_p.t1 vdd 0.5f
C8 mid_p mid_p.t1 9f
.ends
