felrefwake output with en driven below the supply
.include ../spice/felrefwake.spice

* feed the supply
vsup vsup 0 {vdd}
rsup vsup vdd 1

* wake with en at vdd, vdd - 0.18 V and vdd - 0.36 V for 40 us each, with 20 us of sleep between
ven en_drive 0 pwl(0 0
+ 2u 0 2.001u {vdd} 42u {vdd} 42.001u 0
+ 62u 0 62.001u {vdd - 0.18} 102u {vdd - 0.18} 102.001u 0
+ 122u 0 122.001u {vdd - 0.36} 162u {vdd - 0.36})
ren en_drive en 1k

* trim pins
.include trim_pins.inc

* load the macro
xdut vdd 0 en trim5 trim4 trim3 trim2 trim1 trim0 vref felrefwake
cload vref 0 5p
rload vref 0 20k

.save v(en) v(vref) i(vsup)
.tran 5n 162u 0 20n

.control
set num_threads=1
run
let isup = -i(vsup) * 1e6

* write the record
set wr_singlescale
set wr_vecnames
wrdata en_high.dat v(en) v(vref) isup

* start each mean at a failing value so that a failed measure cannot pass
let vref_en_vdd_v = -1
let vref_en_minus0p18_v = -1
let vref_en_minus0p36_v = -1

* average vref and the supply current over the last 5 us of each wake-up
meas tran vref_en_vdd_v avg v(vref) from=37u to=42u
meas tran vref_en_minus0p18_v avg v(vref) from=97u to=102u
meas tran vref_en_minus0p36_v avg v(vref) from=157u to=162u
meas tran idd_en_vdd_ua avg isup from=37u to=42u
meas tran idd_en_minus0p18_ua avg isup from=97u to=102u
meas tran idd_en_minus0p36_ua avg isup from=157u to=162u

* take the shifts from the vdd-driven case, or a failing value where any output is outside its window
let inside = (vref_en_vdd_v gt 1.164) and (vref_en_vdd_v lt 1.236)
let inside = inside and (vref_en_minus0p18_v gt 1.164) and (vref_en_minus0p18_v lt 1.236)
let inside = inside and (vref_en_minus0p36_v gt 1.164) and (vref_en_minus0p36_v lt 1.236)
let vref_en_minus0p18_mv = inside * (vref_en_minus0p18_v - vref_en_vdd_v) * 1e3 + (1 - inside) * 1e9
let vref_en_minus0p36_mv = inside * (vref_en_minus0p36_v - vref_en_vdd_v) * 1e3 + (1 - inside) * 1e9

print vref_en_vdd_v
print vref_en_minus0p18_v
print vref_en_minus0p36_v
print vref_en_minus0p18_mv
print vref_en_minus0p36_mv
.endc
.end
