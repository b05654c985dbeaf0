* a small flat extraction for tools/netcap.py's tests
* outp: vss 12 + 3 = 15 fF (both orders), rail 4 fF (0.004p), outn 2.5 + 0.5 = 3 fF (both orders),
*       g5 1 fF; total 23 fF. outn: vss 7 fF, outp 3 fF; total 10 fF.
* C outp vss 1p in this comment and the MIM X8 do not count.
.subckt blk vdd vss inp inn outp outn g4 g5 rail
X0 outp inp vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.3625 pd=2.79 as=0.3625 ps=2.79 w=2.5 l=0.5
X1 outn inn vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.3625 pd=2.79 as=0.3625 ps=2.79 w=2.5 l=0.5
X8 outp g4 sky130_fd_pr__cap_mim_m3_1 l=20 w=20
Cw0 outp vss 1.2e-14
Cw1 vss outp 3f
Cw2 outp outn 2.5f
Cw3 outn outp 500a
Cw4 rail outp 0.004p
Cw5 outn vss 7E-15
Cw6 g4 g5 1f
Cw7 outp g5 1.0e-15
.ends blk
