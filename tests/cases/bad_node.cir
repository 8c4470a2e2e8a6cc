Deck with an unknown model

v1 a 0 dc 1
x1 a 0 no_such_subcircuit

.control
op
wrdata op.txt v(a)
.endc
.end
