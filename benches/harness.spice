* AALIC testbench harness

* Each deck sets band3..band0, tail2..tail0 and vtune_v with .param, and
* drives en itself, before it includes this file.

xdut vtune band3 band2 band1 band0 tail2 tail1 tail0 en iref lo_p lo_n vdd 0 aalic

* supply
vdd vdd 0 {vdd}

* reference current with the pin's 1 Mohm and 1 pF
.param iref_a=50u
iref 0 iref {iref_a}
rref iref 0 1meg
cref iref 0 1p

* tuning voltage through 1 kohm
vtune tune_src 0 {vtune_v}
rtune tune_src vtune 1k

* codes through 1 kohm
vband3 band3_src 0 {band3*vdd}
vband2 band2_src 0 {band2*vdd}
vband1 band1_src 0 {band1*vdd}
vband0 band0_src 0 {band0*vdd}
rband3 band3_src band3 1k
rband2 band2_src band2 1k
rband1 band1_src band1 1k
rband0 band0_src band0 1k
vtail2 tail2_src 0 {tail2*vdd}
vtail1 tail1_src 0 {tail1*vdd}
vtail0 tail0_src 0 {tail0*vdd}
rtail2 tail2_src tail2 1k
rtail1 tail1_src tail1 1k
rtail0 tail0_src tail0 1k

* divider input on its own supply, so it stays out of the macro's power
xload lo_p lo_n vdd_load 0 divider_load
vdd_load vdd_load 0 {vdd}
