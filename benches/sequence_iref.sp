AALIC power-up with the reference after enable

.param band3=0 band2=1 band1=1 band0=1
.param tail2=1 tail1=0 tail0=0
.param vtune_v=0.9
.param hold_off=1.06u
.include $ROOT/circuits/aalic.spice
.include $ROOT/benches/fixtures.spice
.include $ROOT/benches/sequence.spice
.include $ROOT/benches/probes.spice

vdd vdd 0 {vdd}

* enable rises at 10 ns with a 100 ps edge
ven en_src 0 pwl(0 0 10n 0 10.1n {vdd})
ren en_src en 1k

* reference current arrives 1 us after enable
iref 0 iref pwl(0 0 1.01u 0 1.06u 50u)

.control
set num_threads=1
save v(vdd) v(xdut.tank_p) v(xdut.tank_n) v(xdut.tail_g) v(xdut.xdac.tail_ref) @m.xreplica_tail.msky130_fd_pr__nfet_01v8[id]
* settle everything up for the final tail gate
op
let supply = v(vdd)
set enable_high = "$&supply"
alter @iref[pwl] = [ 0 50u 1 50u ]
alter @ven[pwl] = [ 0 $enable_high 1 $enable_high ]
op
let tail_g_final = v(xdut.tail_g)
let tail_final_ma = @m.xreplica_tail.msky130_fd_pr__nfet_01v8[id] * 1e3
set tail_g_final = "$&tail_g_final"
echo "tail_final_ma = $&tail_final_ma"
echo "tail_g_final_v = $&tail_g_final"

* run the sequence, with the tank held until the reference has arrived
alter @iref[pwl] = [ 0 0 1.01u 0 1.06u 50u ]
alter @ven[pwl] = [ 0 0 10n 0 10.1n $enable_high ]
tran 20p 1.31u 0 1n
let tank_abs = abs(v(xdut.tank_p) - v(xdut.tank_n))
meas tran tail_g_last find v(xdut.tail_g) at=1.06u
meas tran tail_g_end find v(xdut.tail_g) at=1.31u
meas tran amplitude_v max tank_abs from=1.29u to=1.31u
let upper = 1.1 * amplitude_v
let lower = 0.9 * amplitude_v
meas tran reach_at when tank_abs=lower rise=1 td=1.061u

* settle once the envelope has last left 90 to 110 % of the final amplitude
let over_at = vecmax((tank_abs gt upper) * time)
let settle_at = reach_at + (over_at - reach_at) * (over_at gt reach_at)
let settle_ns = (settle_at - 1.06u) * 1e9
meas tran peak_v max tank_abs from=1.061u to=1.31u
let tail_g_last_mv = (tail_g_last - $tail_g_final) * 1e3
let tail_g_error_mv = (tail_g_end - $tail_g_final) * 1e3
echo "tail_g_last_mv = $&tail_g_last_mv"
echo "tail_g_error_mv = $&tail_g_error_mv"
echo "amplitude_v = $&amplitude_v"
echo "peak_v = $&peak_v"
* a settle time onto no oscillation means nothing, so it is printed only for a carrier
if amplitude_v > 0.1
  echo "settle_ns = $&settle_ns"
else
  echo "no carrier 250 ns after the last input, so no settle time"
end
.endc
.end
