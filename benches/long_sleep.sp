felrefwake wake-up before and after 1 ms of sleep
.include ../spice/felrefwake.spice

* supply and enable
vsup vsup 0 {vdd}
rsup vsup vdd 1
ven en_drive 0 pwl(0 0 2u 0 2.001u {vdd} 27u {vdd} 27.001u 0 1027u 0 1027.001u {vdd} 1052u {vdd})
ren en_drive en 1k

* trim pins
.include trim_pins.inc

* macro and load
xdut vdd 0 en trim5 trim4 trim3 trim2 trim1 trim0 vref felrefwake
cload vref 0 5p
rload vref 0 20k

.save v(en) v(vref) i(vsup)
.tran 5n 1052u 0 20n

.control
run

* write the record for the settling script
set wr_singlescale
set wr_vecnames
wrdata long_sleep.dat v(en) v(vref) i(vsup)
.endc
.end
