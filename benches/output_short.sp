felrefwake output shorted to either supply while running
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

* short vref through 1 kOhm to vdd from 20 to 25 us, then to vss from 45 to 50 us, with 1 ns edges
vto_vdd to_vdd 0 pwl(0 0 20u 0 20.001u 1 25u 1 25.001u 0)
vto_vss to_vss 0 pwl(0 0 45u 0 45.001u 1 50u 1 50.001u 0)
sshort_vdd vref short_vdd to_vdd 0 short_switch
rshort_vdd short_vdd vdd 1k
sshort_vss vref short_vss to_vss 0 short_switch
rshort_vss short_vss 0 1k
.model short_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

.save v(en) v(vref) i(vsup) v(to_vdd) v(to_vss) v(xdut.vtop) v(xdut.vsel)
.tran 5n 70u 0 20n

.control
set num_threads=1
run

* write the record for the settling script
set wr_singlescale
set wr_vecnames
wrdata output_short.dat v(en) v(vref) i(vsup) v(to_vdd) v(to_vss) v(xdut.vtop) v(xdut.vsel)
.endc
.end
