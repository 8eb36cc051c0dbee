* felrefwake bias generator
.subckt fw_bias vdd vss en enb ib_amp ib_buf ib_su

* invert the enable
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2.00 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; inverter, drives 40 fF of clamp gates in about 2 ns, L 0.35 for low leakage
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; inverter, pulls enb down in about 1 ns

* set the branch current, K = 4
xm1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=2.19 l=2.00 ad=0.64 as=0.64 pd=4.96 ps=4.96 ; gm/ID 18.01 at 1 uA, L 2 for matching with xm2
xm2a pgate ngate rtop vss sky130_fd_pr__nfet_01v8 w=2.19 l=2.00 ad=0.64 as=0.64 pd=4.96 ps=4.96 ; unit of xm1, one of four at 0.25 uA each
xm2b pgate ngate rtop vss sky130_fd_pr__nfet_01v8 w=2.19 l=2.00 ad=0.64 as=0.64 pd=4.96 ps=4.96 ; unit of xm1, one of four at 0.25 uA each
xm2c pgate ngate rtop vss sky130_fd_pr__nfet_01v8 w=2.19 l=2.00 ad=0.64 as=0.64 pd=4.96 ps=4.96 ; unit of xm1, one of four at 0.25 uA each
xm2d pgate ngate rtop vss sky130_fd_pr__nfet_01v8 w=2.19 l=2.00 ad=0.64 as=0.64 pd=4.96 ps=4.96 ; unit of xm1, one of four at 0.25 uA each
xrbias rtop vss vss sky130_fd_pr__res_high_po_0p69 l=119.00 ; 56.6 kOhm sets 1 uA a branch at tt

* mirror the branch current
xm3 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=3.84 l=2.00 ad=1.11 as=1.11 pd=8.26 ps=8.26 ; gm/ID 13 at 1 uA, moderate inversion keeps vsg under 1.25 V at slow
xm4 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=3.84 l=2.00 ad=1.11 as=1.11 pd=8.26 ps=8.26 ; gm/ID 13 at 1 uA, unit of xm3
* Hold the mirrors' source-gate voltage through a fast supply step, which would otherwise dip every
* bias current by several percent until the loop restores it.
xcpg pgate vdd sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 ; 1 pF against pgate's 30 fF to vss

* source ib_amp, 2 uA
xamp1 ib_amp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=3.84 l=2.00 ad=1.11 as=1.11 pd=8.26 ps=8.26 ; gm/ID 13 at 1 uA, unit of xm3, L 2 for output resistance
xamp2 ib_amp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=3.84 l=2.00 ad=1.11 as=1.11 pd=8.26 ps=8.26 ; gm/ID 13 at 1 uA, unit of xm3

* source ib_buf, 6 uA
xbuf1 ib_buf pgate vdd vdd sky130_fd_pr__pfet_01v8 w=3.84 l=2.00 ad=1.11 as=1.11 pd=8.26 ps=8.26 ; gm/ID 13 at 1 uA, unit of xm3, L 2 for output resistance
xbuf2 ib_buf pgate vdd vdd sky130_fd_pr__pfet_01v8 w=3.84 l=2.00 ad=1.11 as=1.11 pd=8.26 ps=8.26 ; gm/ID 13 at 1 uA, unit of xm3
xbuf3 ib_buf pgate vdd vdd sky130_fd_pr__pfet_01v8 w=3.84 l=2.00 ad=1.11 as=1.11 pd=8.26 ps=8.26 ; gm/ID 13 at 1 uA, unit of xm3
xbuf4 ib_buf pgate vdd vdd sky130_fd_pr__pfet_01v8 w=3.84 l=2.00 ad=1.11 as=1.11 pd=8.26 ps=8.26 ; gm/ID 13 at 1 uA, unit of xm3
xbuf5 ib_buf pgate vdd vdd sky130_fd_pr__pfet_01v8 w=3.84 l=2.00 ad=1.11 as=1.11 pd=8.26 ps=8.26 ; gm/ID 13 at 1 uA, unit of xm3
xbuf6 ib_buf pgate vdd vdd sky130_fd_pr__pfet_01v8 w=3.84 l=2.00 ad=1.11 as=1.11 pd=8.26 ps=8.26 ; gm/ID 13 at 1 uA, unit of xm3

* source ib_su, 0.1 uA
* Feed ib_su from a mirror of its own, because its 1.6 V swing at the core start-up release
* would otherwise kick pgate and the other outputs by 2.5 %.
xsufeed sufeed pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.83 l=8.00 ad=0.24 as=0.24 pd=2.24 ps=2.24 ; gm/ID 10.3 at 0.105 uA, drain held by xsun
xsun sufeed sufeed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.00 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; gm/ID 20.1 at 0.105 uA
xsum sugate sufeed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.00 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; gm/ID 20.1 at 0.105 uA, unit of xsun
xsup sugate sugate vdd vdd sky130_fd_pr__pfet_01v8 w=0.51 l=2.00 ad=0.15 as=0.15 pd=1.60 ps=1.60 ; gm/ID 13.69 at 0.11 uA
xsu ib_su sugate vdd vdd sky130_fd_pr__pfet_01v8 w=0.51 l=2.00 ad=0.15 as=0.15 pd=1.60 ps=1.60 ; gm/ID 13.69 at 0.11 uA, unit of xsup

* sense a stopped loop
xpuen pullup enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; switch, cuts the weak pull-up in power-down
xpu sense ngate pullup vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15.00 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak pull-up, 0.07 uA running, strong while ngate is low
xpd sense ngate vss vss sky130_fd_pr__nfet_01v8 w=2.19 l=2.00 ad=0.64 as=0.64 pd=4.96 ps=4.96 ; gm/ID 18.01 at 1 uA, unit of xm1, outpulls xpu once the loop runs

* kick pgate down
xkick pgate sense rstart vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.00 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; switch, pulls pgate down while sense is high
xrstart rstart vss vss sky130_fd_pr__res_high_po_0p69 l=42.00 ; 20.3 kOhm limits the kick and shows the start-up current

* clamp for power-down
xclp pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clamp, pgate to vdd
xcln ngate enb vss vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clamp, ngate to vss
xclsp sugate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; clamp, sugate to vdd
xclsn sufeed enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; clamp, sufeed to vss
xcls sense enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; clamp, sense to vss so the kick cannot act
xclpu pullup enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; clamp, pullup to vss, never to vdd, which would open a path through xpu

* add wire loads
cwpgate pgate vss 10f ; estimated wire load
cwngate ngate vss 5f ; estimated wire load
cwrtop rtop vss 3f ; estimated wire load
cwsense sense vss 3f ; estimated wire load
cwrstart rstart vss 2f ; estimated wire load
cwpullup pullup vss 2f ; estimated wire load
cwsufeed sufeed vss 2f ; estimated wire load
cwsugate sugate vss 3f ; estimated wire load

.ends fw_bias
