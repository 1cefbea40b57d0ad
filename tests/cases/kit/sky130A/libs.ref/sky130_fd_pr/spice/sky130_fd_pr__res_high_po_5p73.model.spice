* a stand-in for the kit's strip model, with round values
.subckt sky130_fd_pr__res_high_po_5p73 r0 r1 b
.param w = 5.730 l = 5 mult = 1.0
+ rcon = 50
+ rsheet = 50
rend r0 r1 r = {rcon + l * rsheet}
.ends sky130_fd_pr__res_high_po_5p73
