AALIC bias points and power-down levels

.param band3=0 band2=1 band1=1 band0=1
.param tail2=1 tail1=0 tail0=0
.param vtune_v=0.9
.param enable=1
.include $ROOT/circuits/aalic.spice
.include $ROOT/benches/fixtures.spice
.include $ROOT/benches/harness.spice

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
let tail_ma = @m.xdut.xcore.xmtail.msky130_fd_pr__nfet_01v8[id] * 1e3
let tail_vds_v = @m.xdut.xcore.xmtail.msky130_fd_pr__nfet_01v8[vds]
let tail_headroom_v = tail_vds_v - @m.xdut.xcore.xmtail.msky130_fd_pr__nfet_01v8[vdsat]
let tail_g_v = v(xdut.tail_g)
let vbias_v = v(xdut.vbias)
let xmp_p_overdrive_v = abs(@m.xdut.xcore.xmp_p.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xdut.xcore.xmp_p.msky130_fd_pr__pfet_01v8_lvt[vth])
let xmp_n_overdrive_v = abs(@m.xdut.xcore.xmp_n.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xdut.xcore.xmp_n.msky130_fd_pr__pfet_01v8_lvt[vth])
let xmn_p_overdrive_v = @m.xdut.xcore.xmn_p.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xdut.xcore.xmn_p.msky130_fd_pr__nfet_01v8_lvt[vth]
let xmn_n_overdrive_v = @m.xdut.xcore.xmn_n.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xdut.xcore.xmn_n.msky130_fd_pr__nfet_01v8_lvt[vth]
compose pair_overdrives values $&xmp_p_overdrive_v $&xmp_n_overdrive_v $&xmn_p_overdrive_v $&xmn_n_overdrive_v
let pair_overdrive_min_v = vecmin(pair_overdrives)

* The printed threshold is poor in these models, so the overdrive is also read
* from current as 2 id / gm, which falls to about 70 mV in weak inversion at 27 C.
let xmp_p_current_overdrive_v = 2 * abs(@m.xdut.xcore.xmp_p.msky130_fd_pr__pfet_01v8_lvt[id]) / @m.xdut.xcore.xmp_p.msky130_fd_pr__pfet_01v8_lvt[gm]
let xmp_n_current_overdrive_v = 2 * abs(@m.xdut.xcore.xmp_n.msky130_fd_pr__pfet_01v8_lvt[id]) / @m.xdut.xcore.xmp_n.msky130_fd_pr__pfet_01v8_lvt[gm]
let xmn_p_current_overdrive_v = 2 * @m.xdut.xcore.xmn_p.msky130_fd_pr__nfet_01v8_lvt[id] / @m.xdut.xcore.xmn_p.msky130_fd_pr__nfet_01v8_lvt[gm]
let xmn_n_current_overdrive_v = 2 * @m.xdut.xcore.xmn_n.msky130_fd_pr__nfet_01v8_lvt[id] / @m.xdut.xcore.xmn_n.msky130_fd_pr__nfet_01v8_lvt[gm]
compose pair_current_overdrives values $&xmp_p_current_overdrive_v $&xmp_n_current_overdrive_v $&xmn_p_current_overdrive_v $&xmn_n_current_overdrive_v
let pair_current_overdrive_min_v = vecmin(pair_current_overdrives)
let buffer_tail_ma = @m.xdut.xbuf.xtail.msky130_fd_pr__nfet_01v8[id] * 1e3
let supply_ma = -i(vdd) * 1e3
echo "cm_v = $&cm_v"
echo "tail_ma = $&tail_ma"
echo "tail_vds_v = $&tail_vds_v"
echo "tail_headroom_v = $&tail_headroom_v"
echo "tail_g_v = $&tail_g_v"
echo "vbias_v = $&vbias_v"
echo "xmp_p_overdrive_v = $&xmp_p_overdrive_v"
echo "xmp_n_overdrive_v = $&xmp_n_overdrive_v"
echo "xmn_p_overdrive_v = $&xmn_p_overdrive_v"
echo "xmn_n_overdrive_v = $&xmn_n_overdrive_v"
echo "pair_overdrive_min_v = $&pair_overdrive_min_v"
echo "xmp_p_current_overdrive_v = $&xmp_p_current_overdrive_v"
echo "xmp_n_current_overdrive_v = $&xmp_n_current_overdrive_v"
echo "xmn_p_current_overdrive_v = $&xmn_p_current_overdrive_v"
echo "xmn_n_current_overdrive_v = $&xmn_n_current_overdrive_v"
echo "pair_current_overdrive_min_v = $&pair_current_overdrive_min_v"
echo "buffer_tail_ma = $&buffer_tail_ma"
echo "supply_ma = $&supply_ma"

* tail-gate filter from the replica node to the tail gate
ac dec 20 1k 100meg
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
let cold_tail_ma = @m.xdut.xcore.xmtail.msky130_fd_pr__nfet_01v8[id] * 1e3
let cold_tail_headroom_v = @m.xdut.xcore.xmtail.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmtail.msky130_fd_pr__nfet_01v8[vdsat]
let cold_vbias_v = v(xdut.vbias)
let cold_xmp_p_overdrive_v = abs(@m.xdut.xcore.xmp_p.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xdut.xcore.xmp_p.msky130_fd_pr__pfet_01v8_lvt[vth])
let cold_xmp_n_overdrive_v = abs(@m.xdut.xcore.xmp_n.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xdut.xcore.xmp_n.msky130_fd_pr__pfet_01v8_lvt[vth])
let cold_xmn_p_overdrive_v = @m.xdut.xcore.xmn_p.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xdut.xcore.xmn_p.msky130_fd_pr__nfet_01v8_lvt[vth]
let cold_xmn_n_overdrive_v = @m.xdut.xcore.xmn_n.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xdut.xcore.xmn_n.msky130_fd_pr__nfet_01v8_lvt[vth]
compose cold_pair_overdrives values $&cold_xmp_p_overdrive_v $&cold_xmp_n_overdrive_v $&cold_xmn_p_overdrive_v $&cold_xmn_n_overdrive_v
let cold_pair_overdrive_min_v = vecmin(cold_pair_overdrives)
let cold_xmp_p_current_overdrive_v = 2 * abs(@m.xdut.xcore.xmp_p.msky130_fd_pr__pfet_01v8_lvt[id]) / @m.xdut.xcore.xmp_p.msky130_fd_pr__pfet_01v8_lvt[gm]
let cold_xmp_n_current_overdrive_v = 2 * abs(@m.xdut.xcore.xmp_n.msky130_fd_pr__pfet_01v8_lvt[id]) / @m.xdut.xcore.xmp_n.msky130_fd_pr__pfet_01v8_lvt[gm]
let cold_xmn_p_current_overdrive_v = 2 * @m.xdut.xcore.xmn_p.msky130_fd_pr__nfet_01v8_lvt[id] / @m.xdut.xcore.xmn_p.msky130_fd_pr__nfet_01v8_lvt[gm]
let cold_xmn_n_current_overdrive_v = 2 * @m.xdut.xcore.xmn_n.msky130_fd_pr__nfet_01v8_lvt[id] / @m.xdut.xcore.xmn_n.msky130_fd_pr__nfet_01v8_lvt[gm]
compose cold_pair_current_overdrives values $&cold_xmp_p_current_overdrive_v $&cold_xmp_n_current_overdrive_v $&cold_xmn_p_current_overdrive_v $&cold_xmn_n_current_overdrive_v
let cold_pair_current_overdrive_min_v = vecmin(cold_pair_current_overdrives)
echo "cold_cm_v = $&cold_cm_v"
echo "cold_tail_ma = $&cold_tail_ma"
echo "cold_tail_headroom_v = $&cold_tail_headroom_v"
echo "cold_vbias_v = $&cold_vbias_v"
echo "cold_xmp_p_overdrive_v = $&cold_xmp_p_overdrive_v"
echo "cold_xmp_n_overdrive_v = $&cold_xmp_n_overdrive_v"
echo "cold_xmn_p_overdrive_v = $&cold_xmn_p_overdrive_v"
echo "cold_xmn_n_overdrive_v = $&cold_xmn_n_overdrive_v"
echo "cold_pair_overdrive_min_v = $&cold_pair_overdrive_min_v"
echo "cold_pair_current_overdrive_min_v = $&cold_pair_current_overdrive_min_v"
.endc
.end
