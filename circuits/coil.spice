* Tank coil

.subckt coil p n
l1 p mid 2n
* met5 strip of 111 squares, 3.07 ohm for Q = 10 at 2.44 GHz and 27 C
* The loss follows the metal corner and temperature (2.34 ohm at -40 C, 3.89 ohm at 105 C, tt).
r1 mid n sky130_fd_pr__res_generic_m5 w=20 l=2220
.ends coil
