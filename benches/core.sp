AALIC drawn core start-up from enable

.param band3=0 band2=1 band1=1 band0=1
.param tail2=1 tail1=0 tail0=0
.param vtune_v=0.9
.include $ROOT/circuits/coil.spice
.include $ROOT/circuits/tail_dac.spice

xcore tank_p tank_n vtune vbias band3 band2 band1 band0 tail_g vdd_core 0 vco_core
xcoil tank_p tank_n coil
xdac iref tail2 tail1 tail0 en tail_g buf_bias vbias vdd 0 tail_dac

* supplies
* The core has its own source, so its current shows the tail current, which the extracted core can't probe.
vdd vdd 0 {vdd}
vcore vdd_core 0 {vdd}

* reference current with the pin's 1 Mohm and 1 pF
iref 0 iref 50u
rref iref 0 1meg
cref iref 0 1p

* tuning voltage and codes through 1 kohm
vtune tune_src 0 {vtune_v}
rtune tune_src vtune 1k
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

* enable rises at 10 ns with a 100 ps edge
ven en_src 0 pwl(0 0 10n 0 10.1n {vdd})
ren en_src en 1k

* differential kick of about 50 uV (110 aC on 2.1 pF), timed below
ikick tank_n tank_p pulse(0 0 0 10p 10p 100p 1)

.control
set num_threads=1
save v(vdd) v(tank_p) v(tank_n) i(vcore)

* settle with enable high for the final core current
op
let supply = v(vdd)
set enable_high = "$&supply"
alter @ven[pwl] = [ 0 $enable_high 1 $enable_high ]
op
let core_final = -i(vcore)
let core_final_ma = core_final * 1e3
let core_level = 0.9 * core_final
set core_level = "$&core_level"
echo "core_final_ma = $&core_final_ma"

* time the core current's rise with no kick
alter @ven[pwl] = [ 0 0 10n 0 10.1n $enable_high ]
tran 20p 100n 0 50p
let icore = -i(vcore)
meas tran core90 when icore=$core_level rise=1
let core90_ns = (core90 - 10n) * 1e9
let kick_time = core90 + 1n
let kick_ns = core90_ns + 1
set kick_at = "$&kick_time"
echo "core90_ns = $&core90_ns"
echo "kick_ns = $&kick_ns"

* kick once the tail is within 10 % of final, then judge 200 ns after enable
* a 10 ps cap moved the amplitude by under 0.001 % against 5 ps, because the step is error-controlled
alter @ikick[pulse] = [ 0 1u $kick_at 10p 10p 100p 1 ]
tran 10p 212n 0 10p
let tank = v(tank_p) - v(tank_n)
let tank_abs = abs(tank)
meas tran amplitude_v max tank_abs from=200n to=210n
echo "amplitude_v = $&amplitude_v"
.endc
.end
