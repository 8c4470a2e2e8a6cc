* AALIC top level

.subckt aalic vtune band3 band2 band1 band0 tail2 tail1 tail0 en iref lo_p lo_n vdd vss

* oscillator and coil
xcore tank_p tank_n vtune vbias band3 band2 band1 band0 tail_g vdd vss vco_core
xcoil tank_p tank_n coil

* bias and buffer
xdac iref tail2 tail1 tail0 en tail_g buf_bias vbias vdd vss tail_dac
xbuf tank_p tank_n lo_p lo_n buf_bias en vdd vss cml_buffer

* wire load estimate
* 150 um of met4 from the core edge to the coil ports and buffer inputs, about 20 fF a side
cw_tank_p tank_p vss 20f
cw_tank_n tank_n vss 20f
* 200 um of met2 for each bias line
cw_tail_g tail_g vss 25f
cw_vbias vbias vss 25f
cw_buf_bias buf_bias vss 25f

.ends aalic
