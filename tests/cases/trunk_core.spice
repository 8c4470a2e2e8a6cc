* core with its tank trunk as one net, in the form of the merged extraction
.subckt vco_core tank_p tank_n vdd vss
X0 tank_p tank_n vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=20 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
X1 tank_p tank_n sky130_fd_pr__cap_mim_m3_1 l=7.85 w=7.85
X2 switch tank_p sky130_fd_pr__cap_mim_m3_1 l=7.8 w=7.8
X3 switch on vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
X4 vg_p tank_p sky130_fd_pr__cap_mim_m3_1 l=32 w=32
Cw0 switch tank_p 6.5f
Cw1 tank_p vss 12f
Cw2 tank_p tank_n 3f
.ends
