felrefwake wake-up after a long and a short sleep
.include ../spice/felrefwake.spice

* supply and enable
vsup vsup 0 {vdd}
rsup vsup vdd 1
ven en_drive 0 pwl(0 0 20u 0 20.001u {vdd} 45u {vdd} 45.001u 0 47u 0 47.001u {vdd} 72u {vdd})
ren en_drive en 1k

* trim pins
.include trim_pins.inc

* macro and load
xdut vdd 0 en trim5 trim4 trim3 trim2 trim1 trim0 vref felrefwake
cload vref 0 5p
rload vref 0 20k

.save v(en) v(vref) i(vsup) v(xdut.vtop) v(xdut.vsel)
.tran 5n 72u 0 20n

.control
run

* write the record for the settling script
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat v(en) v(vref) i(vsup) v(xdut.vtop)
.endc
.end
