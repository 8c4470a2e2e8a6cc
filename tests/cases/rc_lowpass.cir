RC low-pass at 1 MHz

v1 a 0 dc 0 ac 1 sin(0 1 1meg)
r1 a b 1k
c1 b 0 159.155p

.control
ac lin 1 1meg 1meg
wrdata ac.txt v(b)
tran 10n 2u
wrdata tran.txt v(a) v(b)
.endc
.end
