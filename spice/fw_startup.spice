* Bandgap loop start-up
.subckt fw_startup vdd vss en enb ib_su vtop g2 d2

* threshold sense on vtop
xms1 ib_su vtop s1 vss sky130_fd_pr__nfet_01v8 w=0.7 l=17 ad=0.2 as=0.2 pd=1.98 ps=1.98 ; strong inversion, sinks 0.1 uA at vtop near 0.8 V
xms2 s1 vtop vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=17 ad=0.2 as=0.2 pd=1.98 ps=1.98 ; second half of the long sense device

* g2 pull-down through a replica of xmp5
* Pull g2 only as far as a diode-connected copy of the output device allows, so that xmp5 sources a
* bounded multiple of the pull current and vtop cannot race past the release.
xmss g2 ib_su rep vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch, closes the replica onto g2 while the start-up runs
xmsr rep g2 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; replica, three tenths of xmp5
xmsg rep ib_su sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; switch, small gate keeps the release fast
xmsd sn d2 sd vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; interlock, no pull until the error amplifier's first stage lifts d2
xmse sd en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; current limit

* power-down clamp
xmsc ib_su enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clamp start-up gate to vss
xmcs1 s1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; clamp s1 to vss
xmcsn sn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; clamp sn to vss
xmcsd sd enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; clamp sd to vss
xmcr rep enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; clamp rep to vss

* wire loads
cw_s1 s1 vss 2f ; estimated wire load
cw_sn sn vss 2f ; estimated wire load
cw_sd sd vss 2f ; estimated wire load
cw_rep rep vss 3f ; estimated wire load

.ends fw_startup
