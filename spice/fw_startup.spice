* Bandgap loop start-up
.subckt fw_startup vdd vss en enb ib_su vtop g2

* threshold sense on vtop
xms1 ib_su vtop s1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=17 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; strong inversion, sinks 0.1 uA at vtop near 0.8 V
xms2 s1 vtop vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=17 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; second half of the long sense device

* g2 pull-down
xmsg g2 ib_su sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; switch, small gate keeps the release fast
xmse sn en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; switch and current limit, 3 uA at tt

* power-down clamp
xmsc ib_su enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clamp start-up gate to vss
xmcs1 s1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; clamp s1 to vss
xmcsn sn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; clamp sn to vss

* wire loads
cw_s1 s1 vss 2f ; estimated wire load
cw_sn sn vss 2f ; estimated wire load

.ends fw_startup
