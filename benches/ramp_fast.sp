felrefwake start-up on a 1 us supply ramp
.include ../spice/felrefwake.spice

* ramp the supply with en following it
vsup vsup 0 pwl(0 0 1u {vdd})
rsup vsup vdd 1
ren vdd en 1k

* load the macro
xdut vdd 0 en vref felrefwake
cload vref 0 5p
rload vref 0 20k

.save v(vdd) v(vref) v(xdut.vbg) v(xdut.vtop) v(xdut.xbias.rtop) v(xdut.xbias.rstart)
.tran 5n 40u 0 20n

.control
run
let last = length(time) - 1

* take both currents from their resistors at the typical 56.57 and 20.31 kOhm
let ibias = v(xdut.xbias.rtop)[last] / 56.57e3
let startup = v(xdut.xbias.rstart)[last] / 20.31e3
let startup_na = startup * 1e9
let startup_pct = 100 * startup / ibias
print startup_na
print startup_pct

* fail the bias figure while the start-up still injects
let released = startup_pct lt 1
let ibias_ua = released * ibias * 1e6
print ibias_ua

* read the core and the output at the end
let vbg_v = v(xdut.vbg)[last]
let vref_v = v(vref)[last]
print vbg_v
print vref_v
.endc
.end
