felrefwake start-up on a 1 ms supply ramp
.include ../spice/felrefwake.spice

* ramp the supply with en following it
vsup vsup 0 pwl(0 0 1m {vdd})
rsup vsup vdd 1
ren vdd en 1k

* trim pins
.include trim_pins.inc

* load the macro
xdut vdd 0 en trim5 trim4 trim3 trim2 trim1 trim0 vref felrefwake
cload vref 0 5p
rload vref 0 20k

* copy both resistor voltages onto kit replicas, so the ammeters read the true current at the corner
ebias bias_copy 0 xdut.xbias.rtop 0 1
vbias_meter bias_copy bias_replica 0
xrbias_replica bias_replica 0 0 sky130_fd_pr__res_high_po_0p69 l=119.00
estart start_copy 0 xdut.xbias.rstart 0 1
vstart_meter start_copy start_replica 0
xrstart_replica start_replica 0 0 sky130_fd_pr__res_high_po_0p69 l=42.00

.save v(vdd) v(vref) v(xdut.vsel) v(xdut.vtop) i(vbias_meter) i(vstart_meter)
* Integrate with gear, because trapezoidal integration rings from step to step in the bias loop at -40 C.
.options method=gear
* Cap the step at 0.1 us, fine enough to see ringing in the last 2 us of a 1 ms run.
.tran 0.1u 1.04m 0 0.1u

.control
set num_threads=1
run
let tend = time[length(time) - 1]
let tfrom = tend - 2u

* average the last 2 us
meas tran ibias_mean avg i(vbias_meter) from=$&tfrom to=$&tend
meas tran ibias_top max i(vbias_meter) from=$&tfrom to=$&tend
meas tran ibias_bottom min i(vbias_meter) from=$&tfrom to=$&tend
meas tran startup_mean avg i(vstart_meter) from=$&tfrom to=$&tend
meas tran vsel_mean avg v(xdut.vsel) from=$&tfrom to=$&tend
meas tran vsel_top max v(xdut.vsel) from=$&tfrom to=$&tend
meas tran vsel_bottom min v(xdut.vsel) from=$&tfrom to=$&tend
meas tran vref_v avg v(vref) from=$&tfrom to=$&tend

* follow vsel from its first entry into the window once the supply is up
* Start 10 ns after the crossing, because the crossing sample itself sits on the limit.
meas tran entry when v(xdut.vsel)=1.164 rise=1
let entry = entry + 10n
let ramp_end = 1m
let watch = entry
if ramp_end gt entry
  let watch = ramp_end
end
meas tran vsel_lowest min v(xdut.vsel) from=$&watch to=$&tend
meas tran vsel_highest max v(xdut.vsel) from=$&watch to=$&tend

let startup_na = startup_mean * 1e9
let startup_pct = 100 * startup_mean / ibias_mean
let ibias_ripple_pct = 100 * (ibias_top - ibias_bottom) / ibias_mean
let vsel_ripple_mv = 1000 * (vsel_top - vsel_bottom)
print startup_na startup_pct ibias_ripple_pct vsel_ripple_mv vsel_lowest vsel_highest

* fail the bias figure while the start-up injects or the current still moves
let bias_settled = (startup_pct lt 1) and (ibias_ripple_pct lt 1)
let ibias_ua = bias_settled * ibias_mean * 1e6
print ibias_ua

* fail the core figure on ripple, or print the extreme that left the window after entry
* The figure keeps its name vbg_v and reads vsel, the trimmed core output that the buffer copies.
let vbg_v = vsel_mean
if vsel_ripple_mv ge 1
  let vbg_v = 0
end
if vsel_highest gt 1.236
  let vbg_v = vsel_highest
end
if vsel_lowest lt 1.164
  let vbg_v = vsel_lowest
end
print vbg_v vref_v

* take the peak of vref over the whole run, with the supply at that moment
let vref_ramp_peak_v = vecmax(v(vref))
let vdd_at_ramp_peak_v = vecmax((v(vref) ge vref_ramp_peak_v) * v(vdd))
let time_at_ramp_peak_us = vecmax((v(vref) ge vref_ramp_peak_v) * time) * 1e6
print vref_ramp_peak_v vdd_at_ramp_peak_v time_at_ramp_peak_us
.endc
.end
