AALIC power-up on a supply ramp with enable tied to vdd

.param band3=0 band2=1 band1=1 band0=1
.param tail2=1 tail1=0 tail0=0
.param vtune_v=0.9
* supply good at 1.62 V, or at the end of the ramp where the corner's supply is lower
.param hold_off={10n + 10u * min(1, 1.62 / vdd)}
.include $ROOT/circuits/aalic.spice
.include $ROOT/benches/fixtures.spice
.include $ROOT/benches/sequence.spice
.include $ROOT/benches/probes.spice

* supply ramps from 0 over 10 us
vdd vdd 0 pwl(0 0 10n 0 10.01u {vdd})
vsupply supply 0 {vdd}

* enable tied to vdd
ren vdd en 1k

* reference from a source that needs 0.2 to 0.4 V of headroom
biref 0 iref i = 50u * min(1, max(0, (v(vdd) - v(iref) - 0.2) / 0.2))

.control
set num_threads=1
save v(vdd) v(supply) v(xdut.tank_p) v(xdut.tank_n) v(xdut.tail_g) v(xdut.xdac.tail_ref) @m.xreplica_tail.msky130_fd_pr__nfet_01v8[id]

* time the supply good and the window
op
let supply_final = v(supply)
let good_at = 10e-9 + 10e-6 * min(1, 1.62 / supply_final)
let window_end = good_at + 250e-9
let settle_from = good_at + 1e-9
let amplitude_from = window_end - 20e-9
let stop_at = window_end + 1e-9
set supply_final = "$&supply_final"
set good_at = "$&good_at"
set window_end = "$&window_end"
set settle_from = "$&settle_from"
set amplitude_from = "$&amplitude_from"
set stop_at = "$&stop_at"

* settle everything up for the final tail gate
alter @vdd[pwl] = [ 0 $supply_final 1 $supply_final ]
op
let tail_g_final = v(xdut.tail_g)
let tail_final_ma = @m.xreplica_tail.msky130_fd_pr__nfet_01v8[id] * 1e3
set tail_g_final = "$&tail_g_final"
echo "tail_final_ma = $&tail_final_ma"
echo "tail_g_final_v = $&tail_g_final"

* ramp the supply, with the tank held until the supply is good
alter @vdd[pwl] = [ 0 0 10n 0 10.01u $supply_final ]
tran 20p $stop_at 0 1n
let tank_abs = abs(v(xdut.tank_p) - v(xdut.tank_n))
meas tran tail_g_last find v(xdut.tail_g) at=$good_at
meas tran tail_g_end find v(xdut.tail_g) at=$window_end
meas tran amplitude_v max tank_abs from=$amplitude_from to=$window_end
let upper = 1.1 * amplitude_v
let lower = 0.9 * amplitude_v
meas tran reach_at when tank_abs=lower rise=1 td=$settle_from

* settle once the envelope has last left 90 to 110 % of the final amplitude
let over_at = vecmax((tank_abs gt upper) * time)
let settle_at = reach_at + (over_at - reach_at) * (over_at gt reach_at)
let settle_ns = (settle_at - $good_at) * 1e9
meas tran peak_v max tank_abs from=$settle_from to=$window_end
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
