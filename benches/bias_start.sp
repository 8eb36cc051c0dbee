felrefwake bias generator start from en
.include ../spice/fw_bias.spice

* supply and enable
vsupply supply 0 {vdd}
rsupply supply vdd 1
venable en_source 0 pwl(0 0 5u 0 5.001u {vdd} 15u {vdd})
renable en_source en 1k

* bias generator
xbias vdd 0 en enf enb ib_amp ib_buf ib_su fw_bias

* ib_amp into the error amplifier's devices, as drawn there
xamp_diode ib_amp ib_amp 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xamp_tail1 vdd ib_amp 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xamp_tail2 vdd ib_amp 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xamp_leg1 vdd ib_amp 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xamp_leg2 vdd ib_amp 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xamp_clamp ib_amp enb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ib_buf into the buffer's devices, as drawn there
xbuf_diode ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=8.00 l=2.00 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbuf_leg vdd ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4.67 l=2.00 ad=1.354 as=1.354 pd=9.92 ps=9.92
xbuf_tail vdd ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=10.67 l=2.00 ad=3.094 as=3.094 pd=21.92 ps=21.92
xbuf_sink vdd ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4.00 l=2.00 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuf_clamp ib_buf enb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ib_su into the core start-up's sense pair and switch, with vtop settled high
xsu_sense1 ib_su vdd su_mid 0 sky130_fd_pr__nfet_01v8 w=0.5 l=17 ad=0.15 as=0.15 pd=1.58 ps=1.58
xsu_sense2 su_mid vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=17 ad=0.15 as=0.15 pd=1.58 ps=1.58
xsu_switch vdd ib_su 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu_clamp ib_su enb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads of the top level
cw_enf enf 0 20f
cw_enb enb 0 25f
cw_ib_amp ib_amp 0 10f
cw_ib_buf ib_buf 0 10f
cw_ib_su ib_su 0 5f

* copy both resistor voltages onto kit replicas, so the ammeters read the true current at the corner
ebias bias_copy 0 xbias.rtop 0 1
vbias_meter bias_copy bias_replica 0
xrbias_replica bias_replica 0 0 sky130_fd_pr__res_high_po_0p69 l=119.00
estart start_copy 0 xbias.rstart 0 1
vstart_meter start_copy start_replica 0
xrstart_replica start_replica 0 0 sky130_fd_pr__res_high_po_0p69 l=42.00

.save v(en) i(vbias_meter) i(vstart_meter) i(vsupply)
* Integrate with gear, because trapezoidal integration rings from step to step in the bias loop.
.options method=gear
.tran 2n 15u 0 10n

.control
run
set wr_singlescale
set wr_vecnames
wrdata bias_start.dat v(en) i(vbias_meter) i(vstart_meter) i(vsupply)
.endc
.end
