* Every leaf block, as the sign-off netlist of a bench with four cells
.SUBCKT vco_core tank_p tank_n vtune vbias band3 band2 band1 band0 tail_g vdd vss
.ENDS vco_core
.subckt coil p n
.ends coil
.subckt tail_dac iref tail2 tail1 tail0 en tail_g buf_bias vbias vdd vss
.ends tail_dac
.subckt cml_buffer in_p in_n out_p out_n buf_bias en vdd vss
.ends cml_buffer
