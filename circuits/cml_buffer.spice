* CML buffer

.subckt cml_buffer in_p in_n out_p out_n buf_bias en vdd vss

* local enable
* A local pull-down keeps the tail off while buf_bias is still discharging after en falls.
xen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_off tail_g en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate isolation
* A short res_high_po keeps the tail gate off the shared buf_bias line's ringing.
xgate_res buf_bias tail_g vss sky130_fd_pr__res_high_po w=0.69 l=10

* input pair
* low-threshold devices, because the tank common mode falls to about 0.7 V at ss_cold
xin_p out_n in_p tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xin_n out_p in_n tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32

* tail
* twenty fingers of the w=5 l=0.5 replica in tail_dac, 2 mA from 100 uA
xtail tail tail_g vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=20 ad=14.5 as=15.95 pd=110.9 ps=121.8

* loads
* about 250 ohm, so a fully switched 2 mA tail gives 0.5 V differential peak
xload_p vdd out_p vss sky130_fd_pr__res_high_po w=2.85 l=2
xload_n vdd out_n vss sky130_fd_pr__res_high_po w=2.85 l=2

* wire load estimate
cw_out_p out_p vss 8f
cw_out_n out_n vss 8f
cw_tail tail vss 5f
cw_tail_g tail_g vss 3f

.ends cml_buffer
