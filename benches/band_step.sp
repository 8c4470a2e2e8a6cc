AALIC carrier after a band step

.param vtune_v=0.9
.param step_s=60n stop_s=400n
.csparam step_at={step_s}
.csparam stop_at={stop_s}
.include $ROOT/circuits/aalic.spice
.include $ROOT/benches/fixtures.spice

xdut vtune band3 band2 band1 band0 tail2 tail1 tail0 en iref lo_p lo_n vdd 0 aalic

* supply, reference and Vtune as in the harness
vdd vdd 0 {vdd}
iref 0 iref 50u
rref iref 0 1meg
cref iref 0 1p
vtune tune_src 0 {vtune_v}
rtune tune_src vtune 1k

* band code 0111, then 1000 at step_s with 100 ps edges, each pin through 1 kohm
vband3 band3_src 0 pwl(0 0 {step_s} 0 {step_s + 100p} {vdd})
vband2 band2_src 0 pwl(0 {vdd} {step_s} {vdd} {step_s + 100p} 0)
vband1 band1_src 0 pwl(0 {vdd} {step_s} {vdd} {step_s + 100p} 0)
vband0 band0_src 0 pwl(0 {vdd} {step_s} {vdd} {step_s + 100p} 0)
rband3 band3_src band3 1k
rband2 band2_src band2 1k
rband1 band1_src band1 1k
rband0 band0_src band0 1k

* tail code 100
vtail2 tail2_src 0 {vdd}
vtail1 tail1_src 0 0
vtail0 tail0_src 0 0
rtail2 tail2_src tail2 1k
rtail1 tail1_src tail1 1k
rtail0 tail0_src tail0 1k

* divider input on its own supply
xload lo_p lo_n vdd_load 0 divider_load
vdd_load vdd_load 0 {vdd}

* enable high from the operating point
ven en_src 0 {vdd}
ren en_src en 1k

* kick the tank once to break its symmetry
ikick xdut.tank_n xdut.tank_p pulse(0 1m 1n 20p 20p 200p 1)

.control
set num_threads=1
save v(lo_p) v(lo_n)
tran 3p $&stop_at 0 3p
let lo = v(lo_p) - v(lo_n)
wrdata band_step.txt lo

* carrier over 40 cycles before the step and at the end of the run
let before_from = step_at - 20n
let final_from = stop_at - 20n
let earlier_from = stop_at - 40n
meas tran before40 trig lo val=0 rise=1 td=$&before_from targ lo val=0 rise=41 td=$&before_from
meas tran final40 trig lo val=0 rise=1 td=$&final_from targ lo val=0 rise=41 td=$&final_from
meas tran earlier40 trig lo val=0 rise=1 td=$&earlier_from targ lo val=0 rise=41 td=$&earlier_from
let before_ghz = 40 / before40 / 1e9
let after_ghz = 40 / final40 / 1e9
let final_drift_mhz = abs(40 / final40 - 40 / earlier40) / 1e6

* The count can only trust the carrier within one count (1 MHz), so each
* 8-cycle window after the step is held to that of the final frequency.
let tolerance_hz = 1e6
let windows = floor((stop_at - step_at - 2n) * 2.2e9) - 8
let rise = 1
let settled_at = step_at
let worst_mhz = 0
dowhile rise <= windows
  let rise8 = rise + 8
  * a failed measure keeps its old value, so drop both and let a window past the end stop the run
  unlet window_start window_end
  meas tran window_start when lo=0 rise=$&rise td=$&step_at
  meas tran window_end when lo=0 rise=$&rise8 td=$&step_at
  let error_hz = abs(8 / (window_end - window_start) - 40 / final40)
  if error_hz > tolerance_hz
    let settled_at = window_end
  end
  let rise = rise + 4
end
let settle_ns = (settled_at - step_at) * 1e9
echo "before_ghz = $&before_ghz"
echo "after_ghz = $&after_ghz"
echo "final_drift_mhz = $&final_drift_mhz"
echo "settle_ns = $&settle_ns"
.endc
.end
