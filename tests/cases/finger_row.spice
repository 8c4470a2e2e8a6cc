* finger rows in the form Magic extracts them, 2 um fingers on 0.5 um strips
* row 1 on tail: dummy, two fingers sharing the out strip, dummy; four tail strips of 1 um2
* row 2 without dummies: two fingers, the outer strips on vss and the shared strip on mid
.subckt finger_row out mid bias tail vss
X0 tail tail tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=4 ps=20 w=2 l=0.5
X1 out bias tail vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=2.5 as=0.5 ps=2.5 w=2 l=0.5
X2 tail bias out vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=2.5 as=0.5 ps=2.5 w=2 l=0.5
X3 tail tail tail vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=2.5 as=0 ps=0 w=2 l=0.5
X4 vss bias mid vss sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=0.5 ps=2.5 w=2 l=0.5
X5 mid bias vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=2.5 as=1 ps=5 w=2 l=0.5
C0 out vss 1f
.ends
