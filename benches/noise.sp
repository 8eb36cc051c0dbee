felrefwake output noise
.include ../spice/felrefwake.spice

* Select Sparse 1.3 explicitly, because ngspice 45 refuses .noise under KLU ("not (yet) supported
* with 'option KLU'") and the figures would then be missing.
.options sparse

* feed the supply with ac, and the enable
vsup vsup 0 dc {vdd} ac 1
rsup vsup vdd 1
ven en_drive 0 {vdd}
ren en_drive en 1k

* trim pins
.include trim_pins.inc

* load the macro
xdut vdd 0 en trim5 trim4 trim3 trim2 trim1 trim0 vref felrefwake
cload vref 0 5p
rload vref 0 20k

* feed a lone unit segment of the core from a current source
itest 0 rtest dc 1u ac 1
xtest rtest 0 0 sky130_fd_pr__res_high_po_1p41 l=45
btemp temperature 0 v=temper

.control
set num_threads=1
op

* print the operating point
let vref_op = v(vref)
let sa_op = v(xdut.xcore.sa)
let sb_op = v(xdut.xcore.sb)
let vtop_op = v(xdut.vtop)
let g2_op = v(xdut.g2)
let tail_op = v(xdut.tail)
print vref_op
print sa_op
print sb_op
print vtop_op
print g2_op
print tail_op
let regulating = (abs(sa_op - sb_op) lt 1e-3) and (vref_op gt 1.164) and (vref_op lt 1.236)
let rtest_ohm = v(rtest) / 1u
let temp_k = v(temperature) + 273.15

* run the output noise, 40 points a decade, with each device's share
noise v(vref) vsup dec 40 10 1meg 1
let rms_uv = onoise_total * 1e6

* write every device's share for the noise_share script
print all > noise_parts.txt

* take the bias resistor's thermal noise at vref
let rbias_noise_uv = "onoise_total_r.xdut.xbias.xrbias.x0.rbody_thermal" * 1e6

* write the density for the plot
setplot noise1
let density_nv = onoise_spectrum * 1e9
set wr_singlescale
set wr_vecnames
wrdata noise.dat density_nv

* pick 10 Hz, 1 kHz and 100 kHz from the grid
let on_grid = (abs(frequency[0] / 10 - 1) lt 1e-3) and (abs(frequency[80] / 1k - 1) lt 1e-3) and (abs(frequency[160] / 100k - 1) lt 1e-3)
let density_10hz = density_nv[0]
let density_1khz = density_nv[80]
let density_100khz = density_nv[160]

* check the lone segment against 4kTR
noise v(rtest) itest lin 1 1k 1k
let poly_noise_ratio = onoise_spectrum^2 / (4 * 1.380649e-23 * op1.temp_k * op1.rtest_ohm)
print poly_noise_ratio
let rbias_noise_uv = noise2.rbias_noise_uv
print rbias_noise_uv

* print the figures, or -1 where the loop does not regulate or the resistors make no noise
let valid = op1.regulating and noise1.on_grid and (poly_noise_ratio gt 0.9) and (poly_noise_ratio lt 1.1) and (noise2.rbias_noise_uv gt 0)
let noise_10hz_nv = valid * noise1.density_10hz - (1 - valid)
let noise_1khz_nv = valid * noise1.density_1khz - (1 - valid)
let noise_100khz_nv = valid * noise1.density_100khz - (1 - valid)
let noise_rms_uv = valid * noise2.rms_uv - (1 - valid)
let noise_band_pct = valid * noise2.rms_uv / 1.2e3 * 100 - (1 - valid)
print noise_10hz_nv
print noise_1khz_nv
print noise_100khz_nv
print noise_rms_uv
print noise_band_pct
.endc
.end
