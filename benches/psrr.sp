felrefwake supply rejection
.include ../spice/felrefwake.spice

* supply with ac and enable
vsup vsup 0 dc {vdd} ac 1
rsup vsup vdd 1
ven en_drive 0 {vdd}
ren en_drive en 1k

* trim pins
.include trim_pins.inc

* macro and load
xdut vdd 0 en trim5 trim4 trim3 trim2 trim1 trim0 vref felrefwake
cload vref 0 5p
rload vref 0 20k

.control
op

* print the operating point
let vref_op = v(vref)
let sa_op = v(xdut.xcore.sa)
let sb_op = v(xdut.xcore.sb)
let vtop_op = v(xdut.vtop)
let g2_op = v(xdut.g2)
let tail_op = v(xdut.tail)
let d1_op = v(xdut.d1)
let d2_op = v(xdut.d2)
print vref_op
print sa_op
print sb_op
print vtop_op
print g2_op
print tail_op
print d1_op
print d2_op
let regulating = (abs(sa_op - sb_op) lt 1e-3) and (vref_op gt 1.164) and (vref_op lt 1.236)

ac dec 20 10 10meg
let rejection = -db(v(vref))
set wr_singlescale
set wr_vecnames
wrdata psrr.dat rejection
meas ac rejection_100hz find rejection at=100
meas ac rejection_100khz find rejection at=100k

* figures, or failing values where the loop does not regulate
let psrr_100hz_db = op1.regulating * rejection_100hz
let psrr_100khz_db = op1.regulating * rejection_100khz
print psrr_100hz_db
print psrr_100khz_db
.endc
.end
