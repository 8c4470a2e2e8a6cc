* Power-up sequence harness

* Each deck sets band3..band0, tail2..tail0 and vtune_v with .param, and drives
* vdd, en and the reference current itself, before it includes this file.

xdut vtune band3 band2 band1 band0 tail2 tail1 tail0 en iref lo_p lo_n vdd 0 aalic

* reference pin's 1 Mohm and 1 pF
rref iref 0 1meg
cref iref 0 1p

* tuning voltage and codes from drivers on the same supply
etune tune_src 0 vdd 0 {vtune_v/vdd}
rtune tune_src vtune 1k
eband3 band3_src 0 vdd 0 {band3}
eband2 band2_src 0 vdd 0 {band2}
eband1 band1_src 0 vdd 0 {band1}
eband0 band0_src 0 vdd 0 {band0}
rband3 band3_src band3 1k
rband2 band2_src band2 1k
rband1 band1_src band1 1k
rband0 band0_src band0 1k
etail2 tail2_src 0 vdd 0 {tail2}
etail1 tail1_src 0 vdd 0 {tail1}
etail0 tail0_src 0 vdd 0 {tail0}
rtail2 tail2_src tail2 1k
rtail1 tail1_src tail1 1k
rtail0 tail0_src tail0 1k

* divider input on the same supply
xload lo_p lo_n vdd 0 divider_load

* tank hold
* A 10 ohm conductance across the tank fades out over 1 ns from hold_off, so the long
* ramp runs at a coarse step. The carrier then starts from the kick at the last input,
* which is later than it would start from noise.
vhold hold 0 pwl(0 1 {hold_off} 1 {hold_off + 1n} 0)
bhold xdut.tank_p xdut.tank_n i = v(xdut.tank_p, xdut.tank_n) * v(hold) / 10

* differential kick of about 50 uV (110 aC on 2.1 pF), 1 ns after the hold is released
ikick xdut.tank_n xdut.tank_p pulse(0 1u {hold_off + 1n} 10p 10p 100p 1)
