* Bench fixtures

* divider input
* The clock pairs of a CML divide-by-2, master and slave, each with its own tail.
.subckt divider_load in_p in_n vdd vss

* tail bias
xbias_res vdd bias vss sky130_fd_pr__res_high_po w=1.41 l=40
xbias bias bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* master clock pair
xm_p m_p in_p m_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm_n m_n in_n m_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm_tail m_tail bias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm_load_p vdd m_p vss sky130_fd_pr__res_high_po w=1.41 l=4
xm_load_n vdd m_n vss sky130_fd_pr__res_high_po w=1.41 l=4

* slave clock pair
xs_p s_p in_n s_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xs_n s_n in_p s_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xs_tail s_tail bias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xs_load_p vdd s_p vss sky130_fd_pr__res_high_po w=1.41 l=4
xs_load_n vdd s_n vss sky130_fd_pr__res_high_po w=1.41 l=4

* wire to the divider
cw_in_p in_p vss 20f
cw_in_n in_n vss 20f
.ends divider_load
