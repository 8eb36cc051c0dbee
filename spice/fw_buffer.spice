* felrefwake output buffer
.subckt fw_buffer vdd vss en enb ib_buf inp inm out

* bias from ib_buf
XMB0 ib_buf ib_buf vss vss sky130_fd_pr__nfet_01v8 w=8.00 l=2.00 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; diode for ib_buf, gm/ID 15.85 at 6.01 uA
XMB1 pcas ib_buf vss vss sky130_fd_pr__nfet_01v8 w=4.67 l=2.00 ad=1.354 as=1.354 pd=9.92 ps=9.92 ; gm/ID 16.36 at 3.14 uA, feeds the pbias diode
XMB2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16.00 l=8.00 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; gm/ID 8.62 at 3.14 uA, a third of the stage-1 source
XRB1 pbias pcas vss sky130_fd_pr__res_high_po_0p35 l=65 ; cascode gate about 0.2 V below pbias
XMB3 ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8.00 l=8.00 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; gm/ID 8.55 at 1.6 uA into the ncas leg
XRB2 ncas nrefbot vss sky130_fd_pr__res_high_po_0p35 l=300 ; sets the mirror devices' VDS, about 0.3 V
XMB4 nrefbot nrefbot vss vss sky130_fd_pr__nfet_01v8 w=4.00 l=1.00 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gm/ID 19.98 at 1.6 uA, replica of the mirror cascode

* input pair and tail
XM0 tail ib_buf vss vss sky130_fd_pr__nfet_01v8 w=10.67 l=2.00 ad=3.094 as=3.094 pd=21.92 ps=21.92 ; gm/ID 15.93 at 7.88 uA, tail sets the slew with Cc
XM1 fold_a inp tail vss sky130_fd_pr__nfet_01v8 w=9.50 l=8.00 ad=2.755 as=2.755 pd=19.58 ps=19.58 ; gm/ID 11.52 at 3.94 uA, low gm/ID keeps slew over 3 V/us at the UGF
XM2 fold_b inm tail vss sky130_fd_pr__nfet_01v8 w=9.50 l=8.00 ad=2.755 as=2.755 pd=19.58 ps=19.58 ; gm/ID 11.52 at 3.94 uA, WL 76 for offset

* folded cascode
XM3 fold_a pbias vdd vdd sky130_fd_pr__pfet_01v8 w=56.00 l=8.00 ad=16.24 as=16.24 pd=112.58 ps=112.58 ; gm/ID 8.83 at 10.4 uA, 1.3 times the tail so a steered pair never starves its cascode
XM4 fold_b pbias vdd vdd sky130_fd_pr__pfet_01v8 w=56.00 l=8.00 ad=16.24 as=16.24 pd=112.58 ps=112.58 ; gm/ID 8.83 at 10.4 uA, large for offset
XM5 gate2 pcas fold_a vdd sky130_fd_pr__pfet_01v8 w=12.00 l=1.00 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; cascode, gm/ID 12.85 at 6.45 uA, wide so XM3 keeps 66 mV over VDsat at slow
XM6 mirror pcas fold_b vdd sky130_fd_pr__pfet_01v8 w=12.00 l=1.00 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; cascode, gm/ID 12.85 at 6.45 uA

* wide-swing mirror
XM7 mirror ncas sink_b vss sky130_fd_pr__nfet_01v8 w=4.00 l=1.00 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode, gm/ID 14.72 at 6.45 uA
XM8 gate2 ncas sink_a vss sky130_fd_pr__nfet_01v8 w=4.00 l=1.00 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode, gm/ID 14.72 at 6.45 uA
XM9 sink_b mirror vss vss sky130_fd_pr__nfet_01v8 w=6.00 l=8.00 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; gm/ID 7.22 at 6.45 uA, low gm/ID for offset, W 6 keeps VDsat under the 0.3 V from XRB2
XM10 sink_a mirror vss vss sky130_fd_pr__nfet_01v8 w=6.00 l=8.00 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; gm/ID 7.22 at 6.45 uA, low gm/ID for offset

* output stage
XM11 out gate2 vdd vdd sky130_fd_pr__pfet_01v8 w=60.00 l=0.50 ad=17.4 as=17.4 pd=120.6 ps=120.6 ; gm/ID 12.78 at 62.8 uA, saturated with 0.42 V of VDS at 1.62 V
XM12 out ib_buf vss vss sky130_fd_pr__nfet_01v8 w=4.00 l=2.00 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gm/ID 16.16 at 2.81 uA, sink beside the 20 kOhm load

* indirect compensation
* Return Cc into sink_a, the source of the cascode XM8, rather than into gate2, so that gate2
* follows vdd through a supply step. Keep XRZ short: a longer resistor narrows the margin of the
* inner loop through XM8 and XM11 until it oscillates near 14 MHz (9.4 kOhm did at every corner).
XRZ sink_a miller vss sky130_fd_pr__res_high_po_1p41 l=6 ; about 1.4 kOhm, adds to XM8's 1/gm in the zero
XCC miller out sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; about 1.3 pF, sets UGF and slew
XCG gate2 vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; about 1 pF, holds XM11's VGS through a supply step and damps the inner loop
XCN ncas vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; about 0.8 pF, holds ncas to vss because the output follows it at high frequency

* power-down clamps
XS0 ib_buf enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clamp
XS1 pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clamp, also lifts pcas through XRB1
XS2 ncas enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clamp
XS3 mirror enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clamp
XS4 gate2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clamp, holds XM11 off
XS5 out enb vss vss sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; clamp, discharges the 5 pF load
XS6 fold_a en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clamp
XS7 fold_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clamp
XS8 tail enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clamp
XS9 sink_a enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clamp
XS10 sink_b enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clamp

* wire loads
CWtail tail vss 3f ; estimated wire load
CWfold_a fold_a vss 5f ; estimated wire load
CWfold_b fold_b vss 5f ; estimated wire load
CWmirror mirror vss 4f ; estimated wire load
CWsink_a sink_a vss 4f ; estimated wire load
CWsink_b sink_b vss 2f ; estimated wire load
CWgate2 gate2 vss 5f ; estimated wire load
CWmiller miller vss 3f ; estimated wire load
CWpbias pbias vss 5f ; estimated wire load
CWpcas pcas vss 4f ; estimated wire load
CWncas ncas vss 4f ; estimated wire load
CWnrefbot nrefbot vss 2f ; estimated wire load

.ends fw_buffer
