* A netlist that holds the coil but no core
.subckt coil p n
.ends coil
* .subckt vco_core is named only in this comment
