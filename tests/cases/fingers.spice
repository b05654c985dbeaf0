* a small flat extraction for tools/merge_fingers.py's tests
.subckt blk vdd vss in out
X0 out in vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.3625 pd=2.79 as=0.3625 ps=2.79 w=2.5 l=0.5
X1 vss in out vss sky130_fd_pr__nfet_01v8_lvt ad=0.3625 pd=2.79 as=0.3625 ps=2.79 w=2.5 l=0.5
X2 out in vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.3625 pd=2.79 as=0.725 ps=5.58 w=2.5 l=0.5
X3 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=1.45k ps=10.58 w=5 l=0.5
X4 out in vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.3625 pd=2.79 as=0.3625 ps=2.79 w=2.5 l=1
X5 out mid vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.3625 pd=2.79 as=0.3625 ps=2.79 w=2.5 l=0.5
X6 out in vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.3625 pd=2.79 as=0.3625 ps=2.79 w=1.25 l=0.5
X7 out in mid sky130_fd_pr__res_high_po_0p35 l=2.31k
Cw0 out vss 1.5e-15
Cw1 in out 2.5f
.ends blk
