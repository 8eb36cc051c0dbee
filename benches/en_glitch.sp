felrefwake low pulses on en while running
.include ../spice/felrefwake.spice

* supply
vsup vsup 0 {vdd}
rsup vsup vdd 1

* wake at 2 us, then pull en low for 5 ns, 20 ns, 200 ns and 1 us, 20 us apart, with 1 ns edges
ven en_drive 0 pwl(0 0 2u 0 2.001u {vdd}
+ 22u {vdd} 22.001u 0 22.005u 0 22.006u {vdd}
+ 42u {vdd} 42.001u 0 42.020u 0 42.021u {vdd}
+ 62u {vdd} 62.001u 0 62.200u 0 62.201u {vdd}
+ 82u {vdd} 82.001u 0 83.000u 0 83.001u {vdd} 102u {vdd})
ren en_drive en 1k

* trim pins
.include trim_pins.inc

* macro and load
xdut vdd 0 en trim5 trim4 trim3 trim2 trim1 trim0 vref felrefwake
cload vref 0 5p
rload vref 0 20k

.save v(en) v(vref) v(xdut.enf) v(xdut.vtop) v(xdut.vsel)
.tran 5n 102u 0 20n

.control
set num_threads=1
run

* write the record for the settling script
set wr_singlescale
set wr_vecnames
wrdata en_glitch.dat v(en) v(vref) v(xdut.enf) v(xdut.vtop) v(xdut.vsel)
.endc
.end
