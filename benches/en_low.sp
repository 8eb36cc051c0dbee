felrefwake power-down current with en held above ground
.include ../spice/felrefwake.spice

* feed the supply
vsup vsup 0 {vdd}
rsup vsup vdd 1

* wake for 30 us before each level, then hold en at 0, 0.2, 0.3 and 0.4 V for 50 us
ven en_drive 0 pwl(0 0
+ 2u 0 2.001u {vdd} 32u {vdd} 32.001u 0
+ 82u 0 82.001u {vdd} 112u {vdd} 112.001u 0.2
+ 162u 0.2 162.001u {vdd} 192u {vdd} 192.001u 0.3
+ 242u 0.3 242.001u {vdd} 272u {vdd} 272.001u 0.4
+ 322u 0.4)
ren en_drive en 1k

* trim pins
.include trim_pins.inc

* load the macro
xdut vdd 0 en trim5 trim4 trim3 trim2 trim1 trim0 vref felrefwake
cload vref 0 5p
rload vref 0 20k

.save v(en) v(vref) i(vsup)
.tran 10n 322u 0 50n

.control
set num_threads=1
run
let isup = -i(vsup) * 1e9

* write the record
set wr_singlescale
set wr_vecnames
wrdata en_low.dat v(en) v(vref) isup

* start each mean at a failing value so that a failed measure cannot pass
let idd_sleep_en0_na = 1e9
let idd_sleep_en0p2_na = 1e9
let idd_sleep_en0p3_na = 1e9
let idd_sleep_en0p4_na = 1e9

* average the last 5 us of each level
meas tran idd_sleep_en0_na avg isup from=77u to=82u
meas tran idd_sleep_en0p2_na avg isup from=157u to=162u
meas tran idd_sleep_en0p3_na avg isup from=237u to=242u
meas tran idd_sleep_en0p4_na avg isup from=317u to=322u

* check that every wake-up before a level started the reference
meas tran vref_wake1_v avg v(vref) from=30u to=32u
meas tran vref_wake2_v avg v(vref) from=110u to=112u
meas tran vref_wake3_v avg v(vref) from=190u to=192u
meas tran vref_wake4_v avg v(vref) from=270u to=272u
let wakes = vector(4)
let wakes[0] = vref_wake1_v
let wakes[1] = vref_wake2_v
let wakes[2] = vref_wake3_v
let wakes[3] = vref_wake4_v
let vref_awake_v = vecmin(wakes)

print vref_awake_v
print idd_sleep_en0_na
print idd_sleep_en0p2_na
print idd_sleep_en0p3_na
print idd_sleep_en0p4_na
.endc
.end
