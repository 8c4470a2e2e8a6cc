AALIC start-up from enable

.param band3=0 band2=1 band1=1 band0=1
.param tail2=1 tail1=0 tail0=0
.param vtune_v=0.9
.include $ROOT/circuits/aalic.spice
.include $ROOT/benches/fixtures.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/probes.spice

* enable rises at 10 ns with a 100 ps edge
ven en_src 0 pwl(0 0 10n 0 10.1n {vdd})
ren en_src en 1k

* differential kick of about 50 uV (110 aC on 2.1 pF), timed below
ikick xdut.tank_n xdut.tank_p pulse(0 0 0 10p 10p 100p 1)

.control
set num_threads=1
save v(iref) v(vdd) v(xdut.tank_p) v(xdut.tank_n) v(xdut.tail_g) @m.xreplica_tail.msky130_fd_pr__nfet_01v8[id]

* read the reference pin with enable low
op
let iref_enlow_v = v(iref)
let supply = v(vdd)
set enable_high = "$&supply"
echo "iref_enlow_v = $&iref_enlow_v"

* settle with enable high for the final tail current
alter @ven[pwl] = [ 0 $enable_high 1 $enable_high ]
op
let tail_final = @m.xreplica_tail.msky130_fd_pr__nfet_01v8[id]
let tail_final_ma = tail_final * 1e3
let tail_level = 0.9 * tail_final
set tail_level = "$&tail_level"
echo "tail_final_ma = $&tail_final_ma"

* time the tail's rise with no kick
alter @ven[pwl] = [ 0 0 10n 0 10.1n $enable_high ]
tran 20p 100n 0 50p
let itail = @m.xreplica_tail.msky130_fd_pr__nfet_01v8[id]
meas tran tail90 when itail=$tail_level rise=1
let tail90_ns = (tail90 - 10n) * 1e9
let kick_time = tail90 + 1n
let kick_ns = tail90_ns + 1
set kick_at = "$&kick_time"
echo "tail90_ns = $&tail90_ns"
echo "kick_ns = $&kick_ns"

* kick once the tail is within 10 % of final, then judge 200 ns after enable
* a 10 ps cap moved the amplitude by 0.01 % against 5 ps, because the step is error-controlled
alter @ikick[pulse] = [ 0 1u $kick_at 10p 10p 100p 1 ]
tran 10p 212n 0 10p
let tank = v(xdut.tank_p) - v(xdut.tank_n)
let tank_abs = abs(tank)
meas tran tank_early max tank_abs from=10n to=15n
meas tran tail_g_100ns find v(xdut.tail_g) at=110n
meas tran amplitude_v max tank_abs from=200n to=210n
let tank_early_mv = tank_early * 1e3
echo "tank_early_mv = $&tank_early_mv"
echo "tail_g_100ns_v = $&tail_g_100ns"
echo "amplitude_v = $&amplitude_v"
.endc
.end
