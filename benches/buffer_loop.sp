felrefwake output buffer loop gain in unity gain
.include ../spice/fw_bias.spice
.include ../spice/fw_startup.spice
.include ../spice/fw_erramp.spice
.include ../spice/fw_core.spice
.include ../spice/fw_trim.spice
.include ../spice/fw_buffer.spice

* supply and enable
vsup vsup 0 {vdd}
rsup vsup vdd 1
ven en_drive 0 {vdd}
ren en_drive en 1k

* trim pins
.include trim_pins.inc

* leaf cells wired as in the top level
xbias vdd 0 en enf enb ib_amp ib_buf ib_su fw_bias
xstartup vdd 0 enf enb ib_su vtop g2 d2 fw_startup
xerramp vdd 0 enf enb ib_amp d1 d2 tail g2 vtop fw_erramp
xcore vtop vtrim d1 d2 tail 0 fw_core
xtrim vdd 0 enb vtop vtrim trim5 trim4 trim3 trim2 trim1 trim0 vsel fw_trim
xbuffer vdd 0 enf enb ib_buf vsel inm out fw_buffer

* estimated wire loads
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
cw_out out 0 20f

* load
cload out 0 5p
rload out 0 20k

* loop cut between out and inm, voltage and current probes
vprobe inm out dc 0 ac 0
iprobe 0 inm dc 0 ac 0

.control
op

* print the operating point
let inp_v = v(vsel)
let out_v = v(out)
let gate2_v = v(xbuffer.gate2)
let sense_v = abs(v(xcore.sa) - v(xcore.sb))
print inp_v
print out_v
print gate2_v
print sense_v
let regulating = (sense_v lt 1e-3) and (out_v gt 1.164) and (out_v lt 1.236)
set operating_point = $curplot

* run with voltage injection
alter vprobe acmag=1
ac dec 40 10 1g
let out_voltage = v(out)
let inm_voltage = v(inm)
let probe_current = -i(vprobe)
set voltage_run = $curplot

* run with current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 1g
let node_voltage = v(out)
let node_current = -i(vprobe)

* return ratio from the two runs (Tian's double injection)
* The first run's vectors are read back through its plot name, because each ac run opens a new plot.
let forward = node_voltage - ({$voltage_run}.out_voltage / {$voltage_run}.probe_current) * node_current
let load_side = node_voltage - ({$voltage_run}.inm_voltage / {$voltage_run}.probe_current) * node_current
let driver_side = forward - {$voltage_run}.out_voltage / {$voltage_run}.probe_current
let reverse = load_side - {$voltage_run}.inm_voltage / {$voltage_run}.probe_current
let loop_gain = -(forward - reverse) / (driver_side + load_side - 2 * reverse)
let gain_db = db(loop_gain)
let phase_deg = 180 / pi * cph(loop_gain)

* unity-gain frequency and phase margin, failing values unless found
let ugf = 0
let phase_at_ugf = -180
meas ac ugf when gain_db=0 fall=1
meas ac phase_at_ugf find phase_deg at=ugf
let found = ugf gt 0

* fail the margin where the gain climbs back through 0 dB, as an inner loop that rings does
let regain = vecmax((real(frequency) gt 1.5 * ugf) * (gain_db gt 0))
if regain gt 0
  echo "loop gain rises through 0 dB again above the crossover"
  let found = 0
end
let phase_margin = 180 + phase_at_ugf - 360 * floor((phase_deg[0] + 180) / 360)

* figures, or failing values where the loop does not regulate
let phase_margin_deg = {$operating_point}.regulating * found * phase_margin
let ugf_hz = {$operating_point}.regulating * found * ugf
print phase_margin_deg
print ugf_hz
.endc
.end
