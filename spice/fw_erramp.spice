* Bandgap error amplifier
.subckt fw_erramp vdd vss en enb ib_amp d1 d2 tail g2 vtop

* bias input and tail
xmnb ib_amp ib_amp vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; diode, gm/ID 20.08 at 2.01 uA
xmt1 tail ib_amp vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail half, gm/ID 20.08 at 2.01 uA
xmt2 tail ib_amp vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail half, gm/ID 20.08 at 2.01 uA

* PMOS source and cascode bias
* Feed 4 uA into four diode units, so that pbias keeps its slew rate with ten source units on it.
xmnp pcas ib_amp vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of xmnb, first half of the 4 uA diode leg
xmnp2 pcas ib_amp vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of xmnb, second half of the diode leg
xrp pbias pcas vss sky130_fd_pr__res_high_po_0p35 l=42 ; 39 kOhm drops pcas 0.15 V below pbias, so the sources keep VSD above VDsat and xmnp stays saturated at slow
xmpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; diode unit, gm/ID 6.33 at 0.962 uA, W 5 keeps xmnp saturated at slow
xmpd2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; diode unit, gm/ID 6.33 at 0.962 uA, W 5 keeps xmnp saturated at slow
xmpd3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; diode unit, gm/ID 6.33 at 0.962 uA, W 5 keeps xmnp saturated at slow
xmpd4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; diode unit, gm/ID 6.33 at 0.962 uA, W 5 keeps xmnp saturated at slow

* pbias boost
* Pull pbias down hard from vdd after en rises, until a replica of the diode units carries the detector's
* current, then let the diode leg set its last few tens of mV.
xmbr boost_sense pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; replica, about two diode units at pbias's level, 40 um2 of gate
xmbl boost_sense en boost_load vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; detector load, trips the replica well before pbias settles
xmbl2 boost_load en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; second half of the load, L 40 in all
xmbk boost_sense boost_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; latch, the boost fires once a wake-up
xmbip boost_gate boost_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; inverter, boost on while the replica is off
xmbin boost_gate boost_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; inverter
xmbs pbias boost_gate boost_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; boost switch
xmbe boost_mid en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; boost current limit, off in power-down

* NMOS cascode bias
xmpn ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; unit source, 1 uA into the cascode bias
xrn ncas nd vss sky130_fd_pr__res_high_po_0p35 l=300 ; 280 kOhm sets VDS of the bottom mirror near 0.33 V
xmnd nd nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; diode of the mirror unit size, gm/ID 9.77 at 0.954 uA

* folded sources
* Five units a side carry 1.2 times the tail (1.14 at slow), so a steered pair never pulls its drain down to the tail.
xmp1a d1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; source d1, gm/ID 6.33 at 0.962 uA a unit, low gm and large area for offset
xmp1b d1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; source d1, gm/ID 6.33 at 0.962 uA a unit, low gm and large area for offset
xmp1c d1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; source d1, gm/ID 6.33 at 0.962 uA a unit, low gm and large area for offset
xmp1d d1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; source d1, gm/ID 6.33 at 0.962 uA a unit, low gm and large area for offset
xmp1e d1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; source d1, gm/ID 6.33 at 0.962 uA a unit, low gm and large area for offset
xmp2a d2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; source d2, gm/ID 6.33 at 0.962 uA a unit, low gm and large area for offset
xmp2b d2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; source d2, gm/ID 6.33 at 0.962 uA a unit, low gm and large area for offset
xmp2c d2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; source d2, gm/ID 6.33 at 0.962 uA a unit, low gm and large area for offset
xmp2d d2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; source d2, gm/ID 6.33 at 0.962 uA a unit, low gm and large area for offset
xmp2e d2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; source d2, gm/ID 6.33 at 0.962 uA a unit, low gm and large area for offset

* folded cascodes
xmp3 g2 pcas d1 vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; cascode, gm/ID 16.3 at 2.78 uA, L 2 for the first-stage gain, wide for a low VSG
xmp4 x2 pcas d2 vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; cascode, gm/ID 16.3 at 2.78 uA

* wide-swing mirror
* Keep the NMOS cascodes short, so ncas carries little gate charge and is up before the start-up lets go.
xmn4 x2 ncas y2 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; cascode, gm/ID 19.03 at 2.78 uA
xmn3 g2 ncas y1 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; cascode, gm/ID 19.03 at 2.78 uA
xmn6a y2 x2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror input unit, gm/ID 11.28 at 0.696 uA, L 20 keeps gm low for offset
xmn5a y1 x2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror output unit, gm/ID 11.28 at 0.696 uA
xmn6b y2 x2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror input unit, gm/ID 11.28 at 0.696 uA, L 20 keeps gm low for offset
xmn5b y1 x2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror output unit, gm/ID 11.28 at 0.696 uA
xmn6c y2 x2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror input unit, gm/ID 11.28 at 0.696 uA, L 20 keeps gm low for offset
xmn5c y1 x2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror output unit, gm/ID 11.28 at 0.696 uA
xmn6d y2 x2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror input unit, gm/ID 11.28 at 0.696 uA, L 20 keeps gm low for offset
xmn5d y1 x2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror output unit, gm/ID 11.28 at 0.696 uA

* output stage
xmp5 vtop g2 vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; gm/ID 17.22 at 8.44 uA, L 0.5 keeps C(g2) near 0.25 pF
xcv g2 vdd sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 ; 1 pF holds g2 to vdd at high frequency and damps the inner loop through Cc, Rz and xmn3

* indirect compensation
* Return Cc into y1, the source of the NMOS cascode on the g2 side, rather than into g2. g2 is then
* free to follow vdd, so a supply step no longer lands on the gate-source voltage of xmp5.
xrz y1 gz vss sky130_fd_pr__res_high_po_0p69 l=320 ; 151 kOhm puts the zero near 1 MHz, over the sense tap pole
xcc gz vtop sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 ; compensation capacitor, loop UGF 350 to 590 kHz

* supply feedforward
* A supply step moves d1 and d2 with pcas, and the pair's drain capacitance pushes its charge into
* g2 at once but into x2 only through the slow mirror. Draw the same charge back through each cascode.
xcy1 y1 vdd sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2 ; 0.25 pF, about the pair's drain capacitance
xcy2 y2 vdd sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2 ; 0.25 pF, the same on the mirror side

* start-up interlock
* Hold g2 at vdd while d2 is low, so that neither the start-up nor a supply ramp can raise vtop
* before the first stage is alive. In regulation d2 sits within 0.5 V of vdd and the device leaks at most 4 nA
* (fast), while L 0.5 leaked 20 nA and moved vref by 3 mV.
xmkg g2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, outpulls the 3 uA start-up pull-down while d2 is low

* power-down clamps
xmcg g2 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clamp g2 to vdd
xmcp pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clamp pbias to vdd, pcas follows through xrp
xmcv vtop enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; clamp vtop to vss
xmcb ib_amp enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clamp nbias to vss
xmcn ncas enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clamp ncas to vss
xmcx x2 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clamp mirror gate to vss
* Hold the pair drains and tail at vss with the sense taps, so the LVT pair sees no VDS and cannot leak.
xmcd1 d1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clamp d1 to vss
xmcd2 d2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clamp d2 to vss
xmct tail enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clamp tail to vss
xmcy1 y1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clamp y1 to vss
xmcbs boost_sense enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clamp the boost detector to vss
xmcy2 y2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clamp y2 to vss

* wire loads
cw_pbias pbias vss 5f ; estimated wire load
cw_pcas pcas vss 5f ; estimated wire load
cw_ncas ncas vss 5f ; estimated wire load
cw_nd nd vss 2f ; estimated wire load
cw_x2 x2 vss 3f ; estimated wire load
cw_y1 y1 vss 2f ; estimated wire load
cw_y2 y2 vss 2f ; estimated wire load
cw_gz gz vss 3f ; estimated wire load
cw_boost_sense boost_sense vss 2f ; estimated wire load
cw_boost_gate boost_gate vss 2f ; estimated wire load
cw_boost_mid boost_mid vss 1f ; estimated wire load
cw_boost_load boost_load vss 1f ; estimated wire load

.ends fw_erramp
