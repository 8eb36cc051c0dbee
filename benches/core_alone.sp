felrefwake core alone, vtop at which the sense nodes balance
.include ../spice/fw_core.spice

* vtop driven through 1 kOhm
vdrive drive 0 1.2
rdrive drive vtop 1k

* pair drains held where the folded stage holds them, tail sunk as by the tail source
vd1 d1 0 {vdd - 0.3}
vd2 d2 0 {vdd - 0.3}
itail tail 0 4u

* vtrim carries the divider alone. The trim string spans the upper part in
* parallel, which changes the current drawn from vtop but not the vtop at which
* the sense nodes balance.
xdut vtop vtrim d1 d2 tail 0 fw_core

.control
set num_threads=1
save v(vtop) v(xdut.sa) v(xdut.sb)
dc vdrive 1.0 1.5 0.5m

* Find the first sign change of sa - sb and interpolate the vtop there
let balance = 0
if length(v(vtop)) > 2
  let difference = v(xdut.sa) - v(xdut.sb)
  let vtop_values = v(vtop)
  let count = length(difference)
  let index = 1
  while index < count
    if difference[index - 1] * difference[index] <= 0
      let fraction = difference[index - 1] / (difference[index - 1] - difference[index])
      let balance = vtop_values[index - 1] + fraction * (vtop_values[index] - vtop_values[index - 1])
      let index = count
    end
    let index = index + 1
  end
  let first = difference[0]
  let last = difference[count - 1]
  echo "core_alone: sa - sb runs from $&first V to $&last V over the sweep"
end
if balance = 0
  echo "core_alone: sa and sb never cross, printing a failing value"
end
echo "vtop_balance_v = $&balance"
.endc
.end
