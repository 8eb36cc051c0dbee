felrefwake output drift from -40 to 125 C
.include ../spice/felrefwake.spice

* supply and enable
vsup vsup 0 {vdd}
rsup vsup vdd 1
ven en_drive 0 {vdd}
ren en_drive en 1k

* trim pins
.include trim_pins.inc
.csparam trim_code = {code}

* macro and load
xdut vdd 0 en trim5 trim4 trim3 trim2 trim1 trim0 vref felrefwake
cload vref 0 5p
rload vref 0 20k

* bench temperature as a voltage
btemperature temperature 0 v=temper
rtemperature temperature 0 1meg

.control

* sweep temperature from the dc solution
dc temp -40 125 5

* write the curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata drift.dat v(vref)

* check regulation at every temperature
let sense = abs(v(xdut.xcore.sa) - v(xdut.xcore.sb))
meas dc sense_worst_v max sense
meas dc vref_max max v(vref)
meas dc vref_min min v(vref)
meas dc vref_mean avg v(vref)
meas dc g2_min min v(xdut.g2)
meas dc g2_max max v(xdut.g2)
meas dc tail_min min v(xdut.tail)

* start the macro from zero at the bench temperature
tran 20n 40u uic
meas tran vref_started avg v(vref) from=38u to=40u
let corner_temperature = v(temperature)[length(v(temperature)) - 1]

* read the sweep at the bench temperature
setplot dc1
meas dc vref_swept find v(vref) at=$&tran1.corner_temperature

* The sweep must agree with the started transient, because a dc sweep can follow a false solution with sa equal to sb.
let sweep_error_v = abs(vref_swept - tran1.vref_started)

* Move the output window with the trim code, by the loaded step of 1.071 mV, so that codes 0 and 63 are judged too.
let window_shift = (trim_code - 32) * 1.071e-3
let regulating = (sense_worst_v lt 1e-3) and (vref_min gt 1.164 + window_shift) and (vref_max lt 1.236 + window_shift) and (sweep_error_v lt 1e-3)

* box method, or a failing value where the loop does not regulate
let box = (vref_max - vref_min) / vref_mean / 165 * 1e6
let drift_ppm = regulating * box + (1 - regulating) * 1000
print sense_worst_v
print sweep_error_v
print box
print drift_ppm
.endc
.end
