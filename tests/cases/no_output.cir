Deck that writes nothing

v1 a 0 dc 1
r1 a 0 1k

.control
op
.endc
.end
