# felrefwake

felrefwake is a buffered 1.200 V bandgap reference hard macro for SKY130, made for
a sensor interface that sleeps between conversions and wakes its reference once per
conversion. From `en` rising, the output settles to within 0.1 % of its final value
in at most 10 us, and the macro draws nanoamps while asleep, so the reference no
longer has to run between measurements.

A constant-gm beta multiplier biases a Kuijk bandgap core. The core's error
amplifier (an LVT input pair on sense taps of the two legs, a folded-cascode first
stage and a PMOS second stage) drives the top of the core directly, and a
two-stage Miller buffer copies a divided core voltage to the pin. Power-down clamps
every high-impedance node, so each wake-up starts from the same state.

```
 en ──> fw_bias ──ib_amp──> fw_erramp ──vtop──> fw_core ──vbg──> fw_buffer ──> vref
        beta multiplier,    tail, folded        PNPs 1:8,        two-stage     5 pF
        start-up, enb       stage 1, stage 2    unit resistors,  Miller,       20 kOhm
                  │              ^   ^          LVT input pair   unity gain
                  │ib_su         │   └── d1 d2 tail ──┘
                  └──> fw_startup (pulls g2 down until vtop rises)
```

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | substrate and PNP collectors |
| en | input | 1 runs the reference, 0 powers it down (CMOS level from vdd) |
| vref | output | 1.200 V into 5 pF in parallel with 20 kOhm, pulled to vss while en is 0 |

## Results

Every figure below is from the schematic (transistors with estimated wire loads, no
layout yet), made by `make record`, which runs the same `signoff run` as
`make check` on this tree and writes `doc/runs/signoff.txt`. Corners are tt (1.8 V, 27 C), slow (ss, resistors and
capacitors high, 1.62 V, -40 C) and fast (ff, resistors and capacitors low, 1.98 V,
125 C). The power-down row is held at 125 C at every corner.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Output vref | 1.164 to 1.236 V | 1.2001 | 1.1964 | 1.1965 | met |
| Output vref at typical | 1.188 to 1.212 V | 1.2001 | | | met |
| Wake-up to 0.1 %, worst of long and short sleep | at most 10 us | 2.64 | 4.25 | 2.35 | met |
| Box drift, -40 to 125 C | at most 60 ppm/C | 24.5 | 24.1 | 25.3 | met |
| Output mismatch sigma, 30 samples at 27 C | at most 8 mV | 5.17 | | | met |
| Supply rejection at 100 Hz | at least 50 dB | 63.5 | 62.3 | 61.2 | met |
| Power-down current at 125 C | at most 200 nA | 3.10 | 3.06 | 3.50 | met |
| Enabled current less the load's 60 uA | at most 80 uA | 52.8 | | | met |
| Core loop phase margin | at least 45 deg | 68.0 | 71.7 | 62.5 | met |
| Buffer phase margin | at least 45 deg | 68.3 | 72.2 | 62.2 | met |
| Bias current after a 1 us and a 1 ms supply ramp | at least 0.25 uA | 1.00 | 0.78 | 1.35 | met |
| Core output after both supply ramps | 1.164 to 1.236 V | 1.2001 | 1.1965 | 1.1965 | met |
| Model wake-up against transistors | at most 20 % | | | | pending, no model yet |
| Supply rejection at 100 kHz (stretch) | at least 35 dB | 13.3 | 11.0 | 15.7 | missed |
| Box drift at typical (stretch) | at most 35 ppm/C | 24.5 | | | met |

A 300-sample run of the mismatch bench (`make mismatch300`, recorded in
`doc/runs/mismatch_300.txt`) gave a sigma of 4.80 mV. The datasheet is in
`doc/datasheet.rst`, the design review in `doc/design_review.rst`, and the design
failures met so far in `doc/failures.rst`.

## Build and check

You need ngspice, Python 3 with pytest and matplotlib, and `signoff`, the project's
sign-off tool, on your PATH. `.ci/run` installs the Python packages and runs the
same command as CI.

```
make wakeup   # gm/ID tables, sizing check, one wake-up at tt and build/plots/wakeup_tt.png
make check    # the tests, then signoff run on every configuration in signoff/
```

`make check` ends with the verdict of `signoff run`. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the
pending list, `signoff/pending`, which CI prints. Today the model row and the parts
that are not built yet (the drawn core, the model and its block benches, two
planted faults, the corner crossings, the datasheet's model figures) stand there.

Other targets: `make record` renews the sign-off record in `doc/runs/signoff.txt`,
`make plots` the datasheet's curves in `doc/plots/`, `make mismatch300` the
300-sample mismatch record, and `make crossings` the corner crossings, which run
outside CI. Every file in `doc/runs/` and `doc/plots/` is written by one of these
targets.

## Layout of the repository

| Folder | Holds |
|---|---|
| spice/ | the top level `felrefwake.spice` and one file per leaf cell (`fw_core.spice` is typed out by `gen_fw_core.py`) |
| design/ | gm/ID table generation, the sizing script and the crossing runner |
| benches/ | the ngspice testbenches, the wake-up settling measurement and the plot scripts |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | tests of the measurement and the sizing, test cases and planted faults |
| doc/ | datasheet, design review, design failures, run records and plots |
