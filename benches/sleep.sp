felrefwake power-down current after wake-ups, aborted wake-ups and a supply ramp
.include ../spice/felrefwake.spice

* switch the supply off and ramp it up from 0 at the end
vsup vsup 0 pwl(0 {vdd} 348u {vdd} 349u 0 369u 0 370u {vdd} 420u {vdd})
rsup vsup vdd 1

* wake once for 40 us, then abort wake-ups after 0.3 to 2.0 us, with 50 us of sleep after each
ven en_drive 0 pwl(0 0
+ 2u 0 2.001u {vdd} 42u {vdd} 42.001u 0
+ 92u 0 92.001u {vdd} 92.3u {vdd} 92.301u 0
+ 142.3u 0 142.301u {vdd} 142.9u {vdd} 142.901u 0
+ 192.9u 0 192.901u {vdd} 193.9u {vdd} 193.901u 0
+ 243.9u 0 243.901u {vdd} 245.4u {vdd} 245.401u 0
+ 295.4u 0 295.401u {vdd} 297.4u {vdd} 297.401u 0)
ren en_drive en 1k

* trim pins
.include trim_pins.inc

* load the macro
xdut vdd 0 en trim5 trim4 trim3 trim2 trim1 trim0 vref felrefwake
cload vref 0 5p
rload vref 0 20k

.save v(en) v(vref) i(vsup) v(xdut.vtop) v(xdut.g2)
.tran 10n 420u 0 50n

.control
run
let isup = -i(vsup) * 1e9

* start each mean at a failing value so that a failed measure cannot pass
let idd_after_wake_na = 1e9
let idd_after_0p3us_na = 1e9
let idd_after_0p6us_na = 1e9
let idd_after_1p0us_na = 1e9
let idd_after_1p5us_na = 1e9
let idd_after_2p0us_na = 1e9
let idd_after_ramp_na = 1e9

* average the last 5 us of each sleep
meas tran idd_after_wake_na avg isup from=87u to=92u
meas tran idd_after_0p3us_na avg isup from=137.3u to=142.3u
meas tran idd_after_0p6us_na avg isup from=187.9u to=192.9u
meas tran idd_after_1p0us_na avg isup from=238.9u to=243.9u
meas tran idd_after_1p5us_na avg isup from=290.4u to=295.4u
meas tran idd_after_2p0us_na avg isup from=342.4u to=347.4u
meas tran idd_after_ramp_na avg isup from=415u to=420u

* check that the full wake-up started the reference
meas tran vref_awake_v avg v(vref) from=40u to=42u
print vref_awake_v

* report the worst sleep
let sleeps = vector(7)
let sleeps[0] = idd_after_wake_na
let sleeps[1] = idd_after_0p3us_na
let sleeps[2] = idd_after_0p6us_na
let sleeps[3] = idd_after_1p0us_na
let sleeps[4] = idd_after_1p5us_na
let sleeps[5] = idd_after_2p0us_na
let sleeps[6] = idd_after_ramp_na
let idd_sleep_na = vecmax(sleeps)
print idd_after_wake_na
print idd_after_0p3us_na
print idd_after_0p6us_na
print idd_after_1p0us_na
print idd_after_1p5us_na
print idd_after_2p0us_na
print idd_after_ramp_na
print idd_sleep_na
.endc
.end
