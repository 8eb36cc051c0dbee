* felrefwake top level
.include fw_bias.spice
.include fw_startup.spice
.include fw_erramp.spice
.include fw_core.spice
.include fw_trim.spice
.include fw_buffer.spice

.subckt felrefwake vdd vss en trim5 trim4 trim3 trim2 trim1 trim0 vref

* bias and enable
xbias vdd vss en enf enb ib_amp ib_buf ib_su fw_bias

* bandgap loop
xstartup vdd vss enf enb ib_su vtop g2 d2 fw_startup
xerramp vdd vss enf enb ib_amp d1 d2 tail g2 vtop fw_erramp
xcore vtop vtrim d1 d2 tail vss fw_core

* trim tap selector
xtrim vdd vss enb vtop vtrim trim5 trim4 trim3 trim2 trim1 trim0 vsel fw_trim

* output buffer in unity gain
xbuffer vdd vss enf enb ib_buf vsel vref vref fw_buffer

* estimated wire loads
cw_enf enf vss 20f
cw_enb enb vss 25f
cw_ib_amp ib_amp vss 10f
cw_ib_buf ib_buf vss 10f
cw_ib_su ib_su vss 5f
cw_vtop vtop vss 20f
cw_g2 g2 vss 5f
cw_d1 d1 vss 5f
cw_d2 d2 vss 5f
cw_tail tail vss 5f
cw_vtrim vtrim vss 10f
cw_vsel vsel vss 10f
cw_vref vref vss 20f

.ends felrefwake
