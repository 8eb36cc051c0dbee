felrefwake output after wake-up for mismatch samples
.include ../spice/felrefwake.spice

* supply and enable
vsup vsup 0 {vdd}
rsup vsup vdd 1
ven en_drive 0 pwl(0 0 2u 0 2.001u {vdd})
ren en_drive en 1k

* trim pins
.include trim_pins.inc

* macro and load
xdut vdd 0 en trim5 trim4 trim3 trim2 trim1 trim0 vref felrefwake
cload vref 0 5p
rload vref 0 20k

.save v(vref)
.tran 5n 25u 0 50n

.control
run
meas tran vref_end avg v(vref) from=23u to=25u
let vref_mv = vref_end * 1000
print vref_mv
.endc
.end
