* Tank coil

.subckt coil p n
l1 p mid 2n
* met5 strip sized for Q = 10 at 2.44 GHz and 27 C, so the loss follows the metal corners and temperature
r1 mid n sky130_fd_pr__res_generic_m5 w=20 l=2220
.ends coil
