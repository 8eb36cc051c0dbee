felrefwake production trim of one mismatch sample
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

.save v(vref) v(xdut.xcore.sa) v(xdut.xcore.sb)
.tran 5n 12u 0 20n

.control
* Keep every reading in the constant plot, because each run opens a plot of its own.
let readings = vector(5)
let regulated = vector(5)
let codes = vector(5)
let codes[0] = 32
let codes[1] = 0
let codes[2] = 63
set run_code = 32

foreach run 0 1 2 3 4

  * pick the code: 32, both ends, the computed code, then its neighbour toward 1.2 V
  if $run eq 3
    let step = (readings[2] - readings[1]) / 63
    let trim = 32
    if step gt 0
      let trim = 32 + floor((1.2 - readings[0]) / step + 0.5)
    end
    if trim lt 0
      let trim = 0
    end
    if trim gt 63
      let trim = 63
    end
    let codes[3] = trim
  end
  if $run eq 4
    let neighbour = codes[3] + 1
    if readings[3] gt 1.2
      let neighbour = codes[3] - 1
    end
    if neighbour lt 0
      let neighbour = 0
    end
    if neighbour gt 63
      let neighbour = 63
    end
    let codes[4] = neighbour
  end
  let run_code = codes[$run]
  set run_code = "$&run_code"

  * power down, apply the code and wake, reading vref 10 us after en
  alterparam code = $run_code
  reset
  run
  set reading_plot = $curplot
  meas tran vref_read avg v(vref) from=11.5u to=12u
  meas tran vref_before avg v(vref) from=10.5u to=11u
  meas tran sa_read avg v(xdut.xcore.sa) from=11.5u to=12u
  meas tran sb_read avg v(xdut.xcore.sb) from=11.5u to=12u

  * count the run only if the loop regulates and vref has settled
  * The sense nodes may differ by the amplifier's own offset (0.4 mV sigma), and codes 0 and 63 leave the output window by design.
  let ok = (abs(sa_read - sb_read) lt 3e-3) and (vref_read gt 1.1) and (vref_read lt 1.3) and (abs(vref_read - vref_before) lt 1e-4)
  setplot const
  let readings[$run] = {$reading_plot}.vref_read
  let regulated[$run] = {$reading_plot}.ok
  let this_reading = readings[$run]
  let this_regulated = regulated[$run]
  echo "trim run $run at code $run_code reads $&this_reading V, regulating $&this_regulated"
end

* keep the closer of the computed code and its neighbour
set pick = 3
if abs(readings[4] - 1.2) lt abs(readings[3] - 1.2)
  set pick = 4
end

* figures, or failing values unless every run regulated and the step is positive
let step = (readings[2] - readings[1]) / 63
let valid = (vecmin(regulated) gt 0.5) and (step gt 0)
let vref_untrimmed_v = valid * readings[0]
let trim_step_mv = valid * step * 1000
let trim_below_mv = valid * (1.2 - readings[1]) * 1000
let trim_above_mv = valid * (readings[2] - 1.2) * 1000
let trim_code = valid * codes[$pick] - (1 - valid)
let vref_trimmed_v = valid * readings[$pick]
print vref_untrimmed_v
print trim_step_mv
print trim_below_mv
print trim_above_mv
print trim_code
print vref_trimmed_v
.endc
.end
