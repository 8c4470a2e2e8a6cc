* Core alone, as the sign-off netlist of a bench with one cell
.subckt vco_band_inverter in out vdd vss
.ends vco_band_inverter
.subckt vco_core tank_p tank_n vtune vbias band3 band2 band1 band0 tail_g vdd vss
.ends vco_core
