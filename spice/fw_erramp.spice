* Bandgap error amplifier
.subckt fw_erramp vdd vss en enb ib_amp d1 d2 tail g2 vtop

* bias input and tail
xmnb ib_amp ib_amp vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; diode, gm/ID 20.08 at 2.01 uA
xmt1 tail ib_amp vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail half, gm/ID 20.08 at 2.01 uA
xmt2 tail ib_amp vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail half, gm/ID 20.08 at 2.01 uA

* PMOS source and cascode bias
xmnp pcas ib_amp vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2 uA into two diode units, so the source gates slew fast after power-down
xrp pbias pcas vss sky130_fd_pr__res_high_po_0p35 l=80 ; 75 kOhm drops pcas 0.15 V below pbias, so the sources keep VSD above VDsat + 50 mV
xmpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; diode unit, gm/ID 5.67 at 0.962 uA
xmpd2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; diode unit, gm/ID 5.67 at 0.962 uA

* NMOS cascode bias
xmpn ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit source, 1 uA into the cascode bias
xrn ncas nd vss sky130_fd_pr__res_high_po_0p35 l=300 ; 280 kOhm sets VDS of the bottom mirror near 0.24 V
xmnd nd nd vss vss sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; diode at the mirror density, gm/ID 14.21 at 0.961 uA

* folded sources
xmp1a d1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; source d1, gm/ID 5.67 at 0.962 uA a unit, low gm and large area for offset
xmp1b d1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; source d1, gm/ID 5.67 at 0.962 uA a unit, low gm and large area for offset
xmp1c d1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; source d1, gm/ID 5.67 at 0.962 uA a unit, low gm and large area for offset
xmp2a d2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; source d2, gm/ID 5.67 at 0.962 uA a unit, low gm and large area for offset
xmp2b d2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; source d2, gm/ID 5.67 at 0.962 uA a unit, low gm and large area for offset
xmp2c d2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; source d2, gm/ID 5.67 at 0.962 uA a unit, low gm and large area for offset

* folded cascodes
xmp3 g2 pcas d1 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode, gm/ID 15.4 at 0.919 uA
xmp4 x2 pcas d2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode, gm/ID 15.4 at 0.919 uA

* wide-swing mirror
xmn4 x2 ncas y2 vss sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; cascode, gm/ID 14.43 at 0.919 uA
xmn6 y2 x2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; mirror input, gm/ID 14.43 at 0.919 uA
xmn3 g2 ncas y1 vss sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; cascode, gm/ID 14.43 at 0.919 uA
xmn5 y1 x2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; mirror output, gm/ID 14.43 at 0.919 uA

* output stage
xmp5 vtop g2 vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; gm/ID 17.22 at 8.44 uA, L 0.5 keeps C(g2) near 0.25 pF
xrz g2 gz vss sky130_fd_pr__res_high_po_0p69 l=320 ; 151 kOhm puts the zero near 1 MHz, over the sense tap pole
xcc gz vtop sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 ; Miller capacitor, loop UGF 330 to 560 kHz

* power-down clamps
xmcg g2 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clamp g2 to vdd
xmcp pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clamp pbias to vdd, pcas follows through xrp
xmcv vtop enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; clamp vtop to vss
xmcb ib_amp enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clamp nbias to vss
xmcn ncas enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clamp ncas to vss
xmcx x2 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clamp mirror gate to vss

* wire loads
cw_pbias pbias vss 5f ; estimated wire load
cw_pcas pcas vss 5f ; estimated wire load
cw_ncas ncas vss 5f ; estimated wire load
cw_nd nd vss 2f ; estimated wire load
cw_x2 x2 vss 3f ; estimated wire load
cw_y1 y1 vss 2f ; estimated wire load
cw_y2 y2 vss 2f ; estimated wire load
cw_gz gz vss 3f ; estimated wire load

.ends fw_erramp
