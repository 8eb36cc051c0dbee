felrefwake supply step, whole macro and buffer alone
.include ../spice/felrefwake.spice

* Step the supply by 100 mV toward the middle of its range, so that no corner leaves
* 1.62 to 1.98 V: down and back up at tt and fast, up and back down at slow.
.param step = {vdd < 1.7 ? 0.1 : -0.1}
vsup vsup 0 pwl(0 {vdd} 15u {vdd} 15.01u {vdd + step} 25u {vdd + step} 25.01u {vdd} 35u {vdd})
rsup vsup vdd 1
ven en_drive 0 pwl(0 0 1u 0 1.001u {vdd})
ren en_drive en 1k

* trim pins
.include trim_pins.inc

* macro and load
xdut vdd 0 en trim5 trim4 trim3 trim2 trim1 trim0 vref felrefwake
cload vref 0 5p
rload vref 0 20k

* buffer alone, with its own bias generator, fed from an ideal 1.2 V input
xbias_alone vdd 0 en enf_alone enb_alone ib_amp_alone ib_buf_alone ib_su_alone fw_bias
xbuffer_alone vdd 0 enf_alone enb_alone ib_buf_alone vin_alone buffer_out buffer_out fw_buffer
vin_alone vin_alone 0 1.2
cload_alone buffer_out 0 5p
rload_alone buffer_out 0 20k

* load the unused bias outputs as the error amplifier's and start-up's inputs do
xamp_load ib_amp_alone ib_amp_alone 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsu_load ib_su_alone ib_su_alone 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_enf_alone enf_alone 0 20f
cw_enb_alone enb_alone 0 25f
cw_ib_buf_alone ib_buf_alone 0 10f
cw_buffer_out buffer_out 0 20f

.save v(vdd) v(en) v(vref) v(buffer_out) v(xdut.vtop) v(xdut.vsel) v(xdut.g2)
.tran 2n 35u 0 5n

.control
set num_threads=1
run

* write the record for the settling script
set wr_singlescale
set wr_vecnames
wrdata supply_step.dat v(vdd) v(vref) v(buffer_out) v(xdut.vtop) v(xdut.vsel) v(xdut.g2)
.endc
.end
