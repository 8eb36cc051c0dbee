* felrefwake bias generator
.subckt fw_bias vdd vss en enf enb ib_amp ib_buf ib_su

* receive the enable
xenp en_low en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; input inverter, the W/L ratio of the former en inverter, so the pin switches at the same level
xenn en_low en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; input inverter, W 0.42 halves the leakage with en held at 0.3 V

* delay a falling en
* xcfilter discharges through xrfilter but is recharged at once, so only a low on en is filtered.
xflp filter en_low vdd vdd sky130_fd_pr__pfet_01v8 w=2.00 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; recharges xcfilter to the trip level in 9 ns at slow
xfln filter_sink en_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch, about 5 kOhm against the 100 kOhm of xrfilter
xrfilter filter filter_sink vss sky130_fd_pr__res_high_po_0p35 l=100.00 ; 100 kOhm, 53 ns with xcfilter at tt, 45 ns at fast and 64 ns at slow
xcfilter filter vss sky130_fd_pr__cap_mim_m3_1 w=15.80 l=15.80 ; 500 fF, sets the filter with xrfilter

* trip down once filter has fallen
xdn1 down_n filter vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; Schmitt trigger, lower stack, minimum width, L 0.35 for low leakage
xdn2 down filter down_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; Schmitt trigger, lower stack, as xdn1
xdn3 vdd down down_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback, L 1 keeps the hysteresis to 0.27 to 0.43 V
xdp1 down_p filter vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; Schmitt trigger, upper stack, twice the lower width to centre the thresholds
xdp2 down filter down_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; Schmitt trigger, upper stack, as xdp1
xdp3 vss down down_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback, falling threshold 0.52 V at slow to 0.80 V at fast

* time the shortest power-down
* A power-down of a few tens of ns leaves the loops half clamped, and the wake-up after it overshot
* to 1.57 V at slow. The rising edge of down empties xctimer, and enf stays low until it has recharged.
xtmp1 timer_mid vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; charger, always on, L 15 sets the shortest power-down with xctimer, 0.43 us at tt, 0.26 us at fast and 0.81 us at slow
xtmp2 timer vss timer_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; charger, in series with xtmp1
xtk timer waiting vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, holds timer at vdd once waiting is low, without which dc sweeps of the macro fell back to true gmin stepping
xctimer timer vss sky130_fd_pr__cap_mim_m3_1 w=7.91 l=7.91 ; 125 fF
xtr1 timer down reset_mid vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.50 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; empties xctimer in 5 to 7 ns, against the keeper, within the 11 to 20 ns that late_n lags down
xtr2 reset_mid late_n vss vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.50 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; empties xctimer, in series with xtr1
xe1p late1 down vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; delay, L 1 keeps the load on down small
xe1n late1 down vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; delay, L 1 keeps the load on down small
xe2p late2 late1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; delay, L 4 sets the 11 to 20 ns with xe3
xe2n late2 late1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; delay, L 4 sets the 11 to 20 ns with xe3
xe3p late_n late2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; delay, as xe2p
xe3n late_n late2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; delay, as xe2n

* hold waiting until timer has recharged
xwn1 waiting_n timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; Schmitt trigger, as xdn1
xwn2 waiting timer waiting_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; Schmitt trigger, as xdn1
xwn3 vdd waiting waiting_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback, as xdn3
xwp1 waiting_p timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; Schmitt trigger, as xdp1
xwp2 waiting timer waiting_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; Schmitt trigger, as xdp1
xwp3 vss waiting waiting_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback, as xdp3

* drive enf, low while down or waiting
xnn1 enf down vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pulls enf low within 2 ns of down
xnn2 enf waiting vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds enf low while waiting, minimum size
xnp1 enf_p down vdd vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls enf high, drives its 0.15 pF in about 5 ns at slow
xnp2 enf waiting enf_p vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls enf high once waiting is low, as xnp1 in series with it

* invert the filtered enable
xinvp enb enf vdd vdd sky130_fd_pr__pfet_01v8 w=2.00 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; inverter, raises the 1 pF of clamp gates in 7 ns at slow, L 0.35 for low leakage
xinvn enb enf vss vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; inverter, pulls enb down in 5 ns at slow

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
xclp pgate enf vdd vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clamp, pgate to vdd
xcln ngate enb vss vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clamp, ngate to vss
xclsp sugate enf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; clamp, sugate to vdd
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
cwfilter filter vss 3f ; estimated wire load
cwtimer timer vss 3f ; estimated wire load

.ends fw_bias
