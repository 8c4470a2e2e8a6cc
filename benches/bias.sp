AALIC bias points and power-down levels

.param band3=0 band2=1 band1=1 band0=1
.param tail2=1 tail1=0 tail0=0
.param vtune_v=0.9
.param enable=1
.include $ROOT/circuits/aalic.spice
.include $ROOT/benches/fixtures.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/probes.spice

* enable from the operating point, low when enable=0
ven en_src 0 {enable*vdd}
ren en_src en 1k

* tail-gate filter probe
* The probe carries no dc current, so every bias point is left as it is.
ifilter 0 xdut.xdac.tail_ref dc 0 ac 1u

.control
set num_threads=1

* bias at the corner
op
let cm_v = (v(xdut.tank_p) + v(xdut.tank_n)) / 2
let tail_ma = @m.xreplica_tail.msky130_fd_pr__nfet_01v8[id] * 1e3
let tail_vds_v = @m.xreplica_tail.msky130_fd_pr__nfet_01v8[vds]
let tail_headroom_v = tail_vds_v - @m.xreplica_tail.msky130_fd_pr__nfet_01v8[vdsat]
let tail_g_v = v(xdut.tail_g)
let vbias_v = v(xdut.vbias)
let pfet_overdrive_v = abs(@m.xreplica_pfet.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xreplica_pfet.msky130_fd_pr__pfet_01v8_lvt[vth])
let nfet_overdrive_v = @m.xreplica_nfet.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xreplica_nfet.msky130_fd_pr__nfet_01v8_lvt[vth]
let pair_overdrive_min_v = min(pfet_overdrive_v, nfet_overdrive_v)

* The printed threshold is poor in these models, so the overdrive is also read
* from current as 2 id / gm, which falls to about 70 mV in weak inversion at 27 C.
let pfet_current_overdrive_v = 2 * abs(@m.xreplica_pfet.msky130_fd_pr__pfet_01v8_lvt[id]) / @m.xreplica_pfet.msky130_fd_pr__pfet_01v8_lvt[gm]
let nfet_current_overdrive_v = 2 * @m.xreplica_nfet.msky130_fd_pr__nfet_01v8_lvt[id] / @m.xreplica_nfet.msky130_fd_pr__nfet_01v8_lvt[gm]
let pair_current_overdrive_min_v = min(pfet_current_overdrive_v, nfet_current_overdrive_v)
let buffer_tail_ma = @m.xdut.xbuf.xtail.msky130_fd_pr__nfet_01v8[id] * 1e3
let supply_ma = -i(vdd) * 1e3
* varactor gates at vbias, since their resistors carry no current
let gate_p_offset = v(xdut.xcore.vg_p) - v(xdut.vbias)
let gate_n_offset = v(xdut.xcore.vg_n) - v(xdut.vbias)
let varactor_gate_offset_v = max(abs(gate_p_offset), abs(gate_n_offset))
echo "cm_v = $&cm_v"
echo "tail_ma = $&tail_ma"
echo "tail_vds_v = $&tail_vds_v"
echo "tail_headroom_v = $&tail_headroom_v"
echo "tail_g_v = $&tail_g_v"
echo "vbias_v = $&vbias_v"
echo "pfet_overdrive_v = $&pfet_overdrive_v"
echo "nfet_overdrive_v = $&nfet_overdrive_v"
echo "pair_overdrive_min_v = $&pair_overdrive_min_v"
echo "pfet_current_overdrive_v = $&pfet_current_overdrive_v"
echo "nfet_current_overdrive_v = $&nfet_current_overdrive_v"
echo "pair_current_overdrive_min_v = $&pair_current_overdrive_min_v"
echo "buffer_tail_ma = $&buffer_tail_ma"
echo "supply_ma = $&supply_ma"
echo "varactor_gate_offset_v = $&varactor_gate_offset_v"

* tail-gate filter from the replica node to the tail gate
ac dec 20 10 100meg
let filter_gain = v(xdut.tail_g) / v(xdut.xdac.tail_ref)
let filter_gain_db = db(filter_gain)
meas ac filter_corner when filter_gain_db=-3 fall=1
meas ac filter_1mhz find filter_gain_db at=1meg
let filter_corner_khz = filter_corner / 1e3
let filter_1mhz_db = -filter_1mhz
echo "filter_corner_khz = $&filter_corner_khz"
echo "filter_1mhz_db = $&filter_1mhz_db"

* every node with enable low
alterparam enable=0
reset
op
cross node_levels 0 allv
let enlow_max_v = vecmax(node_levels)
let enlow_min_v = vecmin(node_levels)
let enlow_iref_v = v(iref)
let enlow_supply_ua = -i(vdd) * 1e6
let enlow_nodes = length(node_levels)
let enlow_margin_v = min(v(vdd) + 0.3 - enlow_max_v, enlow_min_v + 0.3)
echo "enlow_max_v = $&enlow_max_v"
echo "enlow_min_v = $&enlow_min_v"
echo "enlow_iref_v = $&enlow_iref_v"
echo "enlow_supply_ua = $&enlow_supply_ua"
echo "enlow_nodes = $&enlow_nodes"
echo "enlow_margin_v = $&enlow_margin_v"

* bias at -40 C and 1.62 V with the corner's process
alterparam enable=1
alterparam vdd=1.62
reset
option temp=-40
op
let cold_cm_v = (v(xdut.tank_p) + v(xdut.tank_n)) / 2
let cold_tail_ma = @m.xreplica_tail.msky130_fd_pr__nfet_01v8[id] * 1e3
let cold_tail_headroom_v = @m.xreplica_tail.msky130_fd_pr__nfet_01v8[vds] - @m.xreplica_tail.msky130_fd_pr__nfet_01v8[vdsat]
let cold_vbias_v = v(xdut.vbias)
let cold_pfet_overdrive_v = abs(@m.xreplica_pfet.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xreplica_pfet.msky130_fd_pr__pfet_01v8_lvt[vth])
let cold_nfet_overdrive_v = @m.xreplica_nfet.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xreplica_nfet.msky130_fd_pr__nfet_01v8_lvt[vth]
let cold_pair_overdrive_min_v = min(cold_pfet_overdrive_v, cold_nfet_overdrive_v)
let cold_pfet_current_overdrive_v = 2 * abs(@m.xreplica_pfet.msky130_fd_pr__pfet_01v8_lvt[id]) / @m.xreplica_pfet.msky130_fd_pr__pfet_01v8_lvt[gm]
let cold_nfet_current_overdrive_v = 2 * @m.xreplica_nfet.msky130_fd_pr__nfet_01v8_lvt[id] / @m.xreplica_nfet.msky130_fd_pr__nfet_01v8_lvt[gm]
let cold_pair_current_overdrive_min_v = min(cold_pfet_current_overdrive_v, cold_nfet_current_overdrive_v)
echo "cold_cm_v = $&cold_cm_v"
echo "cold_tail_ma = $&cold_tail_ma"
echo "cold_tail_headroom_v = $&cold_tail_headroom_v"
echo "cold_vbias_v = $&cold_vbias_v"
echo "cold_pfet_overdrive_v = $&cold_pfet_overdrive_v"
echo "cold_nfet_overdrive_v = $&cold_nfet_overdrive_v"
echo "cold_pair_overdrive_min_v = $&cold_pair_overdrive_min_v"
echo "cold_pair_current_overdrive_min_v = $&cold_pair_current_overdrive_min_v"
.endc
.end
