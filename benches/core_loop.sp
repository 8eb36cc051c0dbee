* felrefwake core loop gain, Tian double injection at vtop
.include ../spice/fw_bias.spice
.include ../spice/fw_startup.spice
.include ../spice/fw_erramp.spice
.include ../spice/fw_core.spice
.include ../spice/fw_trim.spice
.include ../spice/fw_buffer.spice

* supply and enable
vsupply supply 0 {vdd}
rsupply supply vdd 1
vground vss 0 0
venable en_source 0 {vdd}
renable en_source en 1k

* trim pins
.include trim_pins.inc

* macro cells, loop cut at vtop
xbias vdd vss en enf enb ib_amp ib_buf ib_su fw_bias
xstartup vdd vss enf enb ib_su vtop g2 d2 fw_startup
xerramp vdd vss enf enb ib_amp d1 d2 tail g2 vtop_amp fw_erramp
xcore vtop vtrim d1 d2 tail vss fw_core
xtrim vdd vss enb vtop vtrim trim5 trim4 trim3 trim2 trim1 trim0 vsel fw_trim
xbuffer vdd vss enf enb ib_buf vsel vref vref fw_buffer

* voltage and current probes
vprobe vtop_amp vtop dc 0 ac 1
iprobe 0 vtop dc 0 ac 0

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

* output load
rload vref vss 20k
cload vref vss 5p

.control
set num_threads=1
save v(xcore.sa) v(xcore.sb) v(vtop) v(vtop_amp) v(vsel) v(vref) v(d1) v(d2) v(tail) v(g2) i(vprobe)

* operating point with both start-ups acting in dc
op
let op_sa = v(xcore.sa)
let op_sb = v(xcore.sb)
let op_vtop = v(vtop)
let op_vsel = v(vsel)
let op_vref = v(vref)
let op_d1 = v(d1)
let op_d2 = v(d2)
let op_tail = v(tail)
let op_g2 = v(g2)
let op_offset = abs(op_sa - op_sb)
let regulating = (op_offset lt 1e-3) and (op_vref gt 1.164) and (op_vref lt 1.236)
set loop_regulates = 0
if regulating
  set loop_regulates = 1
end
echo "sa_v = $&op_sa"
echo "sb_v = $&op_sb"
echo "vtop_v = $&op_vtop"
echo "vsel_v = $&op_vsel"
echo "vref_v = $&op_vref"
echo "d1_v = $&op_d1"
echo "d2_v = $&op_d2"
echo "tail_v = $&op_tail"
echo "g2_v = $&op_g2"

* run voltage injection, then current injection
ac dec 50 10 100meg
alter iprobe acmag=1
alter vprobe acmag=0
ac dec 50 10 100meg

* combine both runs into the loop gain
let tv = -ac1.v(vtop_amp)/ac1.v(vtop)
let ti = -ac2.i(vprobe)/(1 + ac2.i(vprobe))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

* find crossover and margin
meas ac ugf when loop_db=0 fall=1
meas ac crossover_deg find loop_deg at=ugf
meas ac gain_100hz find loop_db at=100
let margin = 180 + crossover_deg

* fail the margin where the gain climbs back through 0 dB, as an inner loop that rings does
let regain = vecmax((real(frequency) gt 1.5 * ugf) * (loop_db gt 0))
if regain gt 0
  echo "loop gain rises through 0 dB again above the crossover, margin forced to 0"
  let margin = 0
end

* fail the margin unless the loop regulates
if $loop_regulates
  echo "loop regulates"
else
  echo "loop does not regulate, margin forced to 0"
  let margin = 0
end
echo "loop_gain_100hz_db = $&gain_100hz"
echo "ugf_hz = $&ugf"
echo "phase_margin_deg = $&margin"
quit
.endc

.end
