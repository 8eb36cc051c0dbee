felrefwake core loop start from en
.include ../spice/fw_bias.spice
.include ../spice/fw_startup.spice
.include ../spice/fw_erramp.spice
.include ../spice/fw_core.spice
.include ../spice/fw_trim.spice

* supply and enable
vsupply supply 0 {vdd}
rsupply supply vdd 1
venable en_source 0 pwl(0 0 5u 0 5.001u {vdd} 20u {vdd})
renable en_source en 1k

* trim pins
.include trim_pins.inc

* bias, start-up, error amplifier, core and trim selector
xbias vdd 0 en enf enb ib_amp ib_buf ib_su fw_bias
xstartup vdd 0 enf enb ib_su vtop g2 d2 fw_startup
xerramp vdd 0 enf enb ib_amp d1 d2 tail g2 vtop fw_erramp
xcore vtop vtrim d1 d2 tail 0 fw_core
xtrim vdd 0 enb vtop vtrim trim5 trim4 trim3 trim2 trim1 trim0 vsel fw_trim

* buffer input on vsel, its diode on ib_buf and half its tail, as drawn in fw_buffer
xbuf_diode ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=8.00 l=2.00 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbuf_clamp ib_buf enb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_input vdd vsel buf_tail 0 sky130_fd_pr__nfet_01v8 w=9.50 l=8.00 ad=2.755 as=2.755 pd=19.58 ps=19.58
xbuf_tail buf_tail ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=5.335 l=2.00 ad=1.547 as=1.547 pd=11.33 ps=11.33
xbuf_tail_clamp buf_tail enb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads of the top level
cw_enf enf 0 20f
cw_enb enb 0 25f
cw_ib_amp ib_amp 0 10f
cw_ib_buf ib_buf 0 10f
cw_ib_su ib_su 0 5f
cw_vtop vtop 0 20f
cw_g2 g2 0 5f
cw_d1 d1 0 5f
cw_d2 d2 0 5f
cw_tail tail 0 5f
cw_vtrim vtrim 0 10f
cw_vsel vsel 0 10f

.save v(en) v(vtop) v(g2) v(ib_su) v(vsel) v(vtrim) v(d2) i(vsupply)
.tran 2n 20u 0 10n

.control
run
set wr_singlescale
set wr_vecnames
wrdata core_start.dat v(en) v(vtop) v(g2) v(ib_su) v(vsel) v(vtrim) v(d2) i(vsupply)
.endc
.end
