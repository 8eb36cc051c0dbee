# felrefwake

felrefwake is a buffered 1.200 V bandgap reference hard macro for SKY130, made for
a sensor interface that sleeps between conversions and wakes its reference once per
conversion. From `en` rising, the output settles to within 0.1 % of its final value
in at most 10 us, and the macro draws nanoamps while asleep, so the reference no
longer has to run between measurements.

A constant-gm beta multiplier biases a Kuijk bandgap core. The core's error
amplifier (an LVT input pair on sense taps of the two legs, a folded-cascode first
stage and a PMOS second stage) drives the top of the core directly. A string of 64
unit resistors across the top of the core's divider, with a six-level tap selector,
sets the trimmed output, and a two-stage Miller buffer copies the selected tap to
the pin. Power-down clamps every high-impedance node, so each wake-up starts from
the same state.

```
 en ──> fw_bias ──ib_amp──> fw_erramp ──vtop──> fw_core ──vtop, vtrim──> fw_trim ──vsel──> fw_buffer ──> vref
        beta multiplier,    tail, folded        PNPs 1:8,                64-unit string,   two-stage     5 pF
        start-up, enb       stage 1, stage 2    unit resistors,          6-level tree      Miller,       20 kOhm
                  │              ^   ^          LVT input pair              ^ trim[5:0]    unity gain
                  │ib_su         │   └── d1 d2 tail ──┘
                  └──> fw_startup (pulls g2 down until vtop rises)
```

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | substrate and PNP collectors |
| en | input | 1 runs the reference, 0 powers it down (CMOS level from vdd); a low shorter than about 50 ns is ignored, and a power-down lasts at least 0.26 to 0.81 us |
| trim5 to trim0 | input | binary trim code, static CMOS levels from vdd, trim5 the most significant bit; 32 is the untrimmed midpoint and one step is about 1.07 mV |
| vref | output | 1.200 V into 5 pF in parallel with 20 kOhm, pulled to vss while en is 0 |

## Results

The figures below come from `make record`, which runs the same `signoff run` as
`make check` on this tree and writes `doc/runs/signoff.txt` and
`doc/runs/signoff_fw_core.txt`. The two model rows compare the behavioural model
(`model/felrefwake.va`, parameters from block benches at the same corner) with the
transistors; every other row is the transistors'. The macro is simulated with its
drawn core extracted by Magic (capacitance only) and the other five cells as
schematics with estimated wire loads, which signoff reports as "schematic" because
not every block is drawn. Corners are tt (1.8 V, 27 C), slow (ss, resistors and
capacitors high, 1.62 V, -40 C) and fast (ff, resistors and capacitors low, 1.98 V,
125 C). The power-down rows are held at 125 C at every corner. Every row but the
trimmed one runs at trim code 32.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Output vref | 1.164 to 1.236 V | 1.2011 | 1.1973 | 1.1967 | met |
| Output vref at typical | 1.188 to 1.212 V | 1.2011 | | | met |
| Trimmed vref, every one of 30 mismatch samples at 27 C | 1.1988 to 1.2012 V | 1.19946 to 1.20048 | | | met |
| Wake-up to 0.1 %, worst of long and short sleep | at most 10 us | 2.45 | 4.12 | 2.22 | met |
| Peak of vref during wake-up at code 32 (own row) | at most 1.236 V | 1.2014 | 1.1973 | 1.2020 | met |
| Peak of vtop inside the macro during wake-up (own row) | at most 1.272 V | 1.2433 | 1.2316 | 1.2424 | met |
| Peak of vref after low pulses on en of 5 ns, 20 ns, 200 ns and 1 us while running (own row) | at most 1.236 V | 1.2025 | 1.1973 | 1.2158 | met |
| Box drift, -40 to 125 C | at most 60 ppm/C | 24.4 | 24.2 | 25.1 | met |
| Box drift at trim codes 0 and 63 (own row) | at most 60 ppm/C | 24.4 | 24.2 | 25.1 | met |
| Output mismatch sigma before trim, 30 samples at 27 C | at most 8 mV | 5.66 | | | met |
| Trim range below 1.2 V at code 0, and above at code 63 (own rows) | at least 20 mV | 33.2, 34.3 | 36.8, 30.5 | 37.4, 29.8 | met |
| Supply rejection at 100 Hz | at least 50 dB | 64.1 | 59.7 | 78.8 | met |
| Largest move of vref after a 100 mV supply step in 10 ns, down or up (own row) | at most 20 mV | 8.2 | 6.8 | 9.7 | met |
| Time from that step until vref stays within 0.1 % (own row) | at most 1 us | 0.95 | 0.98 | 0.85 | met |
| Power-down current at 125 C | at most 200 nA | 6.03 | 5.63 | 6.81 | met |
| Power-down current at 125 C, trim codes 0 and 63 (own row) | at most 200 nA | 6.03 | 5.63 | 6.81 | met |
| Enabled current less the load's 60 uA | at most 80 uA | 63.3 | | | met |
| Core loop phase margin | at least 45 deg | 61.4 | 67.1 | 54.4 | met |
| Buffer phase margin | at least 45 deg | 67.6 | 72.1 | 61.9 | met |
| Bias current after a 1 us and a 1 ms supply ramp | at least 0.25 uA | 1.00 | 0.71 | 1.47 | met |
| Core output (the selected tap) after both supply ramps | 1.164 to 1.236 V | 1.2011 | 1.1974 | 1.1966 | met |
| Wake-up after 1 ms of sleep less that from power-down, at -40 and 125 C (own row) | -0.1 to 0.1 us | below 1 ns | below 1 ns | below 1 ns | met |
| Model wake-up against transistors (model 2.47 / 4.09 / 2.23 us) | at most 20 % | 0.66 | 0.81 | 0.48 | met |
| Model's average current at 1 kHz, load included (own row) | at most 1.47 uA | 0.85 | 0.84 | 1.06 | met |
| Supply rejection at 100 kHz (stretch) | at least 35 dB | 43.1 | 41.1 | 48.0 | met |
| Box drift at typical (stretch) | at most 35 ppm/C | 24.4 | | | met |

The drawn core (`signoff/fw_core.toml`, kind analog) passes every check: zero DRC
errors in the kit's KLayout deck and in Magic's full rules, an LVS match in netgen,
732 fF of extracted wiring on 22,989 um2 (173.9 by 132.2 um), and its three rows.

| fw_core row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| vtop at which the sense nodes balance | 1.20 to 1.28 V | 1.2353 | 1.2317 | 1.2312 | met |
| Worst centroid offset of a matched set (own row) | at most 1 um | 0.000 | | | met |
| Worst difference of drawn wiring resistance between partner arms (own row) | at most 0.01 % of the arm | 0.0067 | | | met |

The production trim (`benches/trim.sp`) wakes each mismatch sample at code 32,
measures the step from codes 0 and 63 (1.060 to 1.080 mV), computes the code, wakes
again at it and at its neighbour toward 1.2 V, and keeps the closer. Over the 30
samples of `make record` it chose codes 20 to 43 and left every sample within
0.54 mV of 1.2 V.

The model's average supply current against conversion rate (1 to 50 kHz, `en`
high for the wake-up plus 5 us) is 0.85 uA at 1 kHz and 42.5 uA at 50 kHz at tt,
and the macro itself draws 40.8 uA at 50 kHz (`make duty`, `doc/runs/duty.txt`).
The output noise from 10 Hz to 1 MHz is 0.60 to 0.85 mV rms, 50 to 71 % of the
0.1 % settling band. The error amplifier less its pair gives 43 to 46 % of it, the
input pair 20 to 25 % and the core's resistors 19 to 22 % (`make noise`,
`doc/runs/noise.txt`).

A 300-sample run of the mismatch bench with the extracted core (`make mismatch300`,
recorded in `doc/runs/mismatch_300.txt`) gave a sigma of 4.92 mV before trim. Against
the first drawing at tt (`make drawings`, `doc/runs/drawings.txt`), whose tree
still has the Miller-compensated amplifiers and the old start-up, the redrawn core
with the trim selector wakes in 2.45 us against 3.96 us, drifts 24.42 against
24.43 ppm/C, and shows a 30-sample sigma of 5.66 against 4.75 mV.

Both amplifiers are compensated indirectly, through the sources of their NMOS
cascodes, so a fast supply step no longer lands on their output stages' gates.
Against the Miller design before it (`make compensation`,
`doc/runs/compensation.txt`, the same benches on both trees), a 100 mV step in
10 ns moves vref by 6.8 to 9.7 mV instead of 78.6 to 87.8 mV and it is back in
band within 0.85 to 0.98 us instead of 1.04 to 1.61 us, and the 100 kHz
rejection is 41.1 to 48.0 dB instead of 11.5 to 16.1 dB.

The wake-up was reworked: a latched boost in the error amplifier pulls the gate line
of its PMOS sources down after `en` rises, and the core start-up pulls the output
stage's gate through a replica of the output device, once the first stage is up,
so that vtop ramps without racing past its value. `en` is filtered against low
glitches of up to about 50 to 100 ns, and every power-down lasts at least 0.26 to
0.81 us. Over 20 mismatch samples the wake-up takes at most 4.73 us at slow
(6.04 us before), 2.35 us at fast and 2.94 us at ff, 1.62 V, 125 C (`make
wakeup_mismatch`, `doc/runs/wakeup_mismatch.txt`), so the plan's 4.0 us target at
slow is not met; it stays on the pending list.

The corner crossings and the skewed corners sf and fs (`make crossings`,
`doc/runs/crossings.txt`), with the trim, supply-step, core start-up and model
benches among them, kept every binding row and every own row met but one: vtop
peaks at 1.3585 V at fs, 1.98 V, 125 C with low passives, against the own row's
1.272 V (vref peaks at 1.2043 V there). The loop margins are at least 53.4 and
61.4 deg, a supply step moves vref by at most 11.7 mV for at most 0.98 us, the
start-up lets go at 0.81 to 0.96 V, and the model's wake-up is within 5.0 % of
the transistors'. The stretch row psrr_100khz is 33.4 dB at ff, 1.62 V and 125 C,
short of its 35 dB there. The enabled current, which binds at tt alone, is 87 uA
at ff, 1.62 V and 125 C and 96 uA at fs, 1.98 V, 125 C.
The datasheet is in `doc/datasheet.rst`, the design review in
`doc/design_review.rst`, and the design failures met so far in `doc/failures.rst`.

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the
project, and each must fail its row at some corner. Figures are at tt / slow / fast
from the fault runs of `make record`, whose worst value and range
`doc/runs/signoff.txt` keeps (each corner's value is in the run's logs under
`build/signoff/felrefwake/faults/`).

| Fault | Slip | Row | Healthy | With the slip |
|---|---|---|---|---|
| pnp_group_of_seven | 7 Q2 units where 8 are meant | vref_typ | 1.2011 V | 1.1662 V at tt |
| bias_release_tied_off | the gate of the bias start-up's release sense tied to vss | bias_start_fast | 1.00 / 0.71 / 1.47 uA | no value at tt and slow (vsel never enters its window), 0 uA at fast |
| pair_drains_swapped | input pair drains swapped at the top level | psrr_100hz | 64.1 / 59.7 / 78.8 dB | 0 dB at tt and slow, 67.3 dB at fast |
| bias_sense_clamp_on_vdd | the bias start-up's sense clamp tied to vdd instead of vss | sleep_current, 125 C | 6.03 / 5.63 / 6.81 nA | 4794 / 2487 / 8282 nA |
| bias_sense_clamp_on_vdd_in_model | the same slip, seen through the model's power-down current | model_duty_1khz | 0.85 / 0.84 / 1.06 uA | 5.53 / 2.84 / 9.28 uA |
| trim_levels_reversed | the trim selector's levels driven in reverse bit order | trimmed_vref | 1.19946 to 1.20048 V | 25 of 30 samples outside, 1.1838 to 1.2139 V |

The drawn core has its own layout fault, q1_swapped_with_q2 (Q1 one pitch off the
array centre), which moves the worst centroid offset from 0 to 7.2 um
(`doc/runs/signoff_fw_core.txt`).

## Build and check

You need ngspice, OpenVAF, Magic, netgen, KLayout and `signoff`, the project's
sign-off tool, on your PATH. `signoff` is needed for every check, and only a last
line of `SIGNOFF PASS` from it is signed off. On a fresh machine these two commands
do all the set-up (the Python packages, the gm/ID tables, the sizing check, the
drawn core and the compiled model):

```
python3 -m pip install pytest matplotlib numpy gdstk "klayout>=0.30.2"
make all
```

Then:

```
make wakeup   # draws the core, compiles the model, runs one wake-up at tt and writes build/plots/wakeup_tt.png, in seconds
make check    # the tests, then signoff run on every configuration in signoff/
```

`.ci/run` installs the Python packages and runs `make wakeup` and `make check`, as
CI does. `make check` ends with the verdict of `signoff run` for
`signoff/felrefwake.toml` and `signoff/fw_core.toml`. `SIGNOFF OPEN` means that
every failing item is on the pending list, `signoff/pending`, which CI prints.
Today it holds the plan's 4.0 us wake-up target at slow over mismatch, vtop's peak
at one skewed corner (fs, 1.98 V, 125 C), and the 100 kHz rejection at one
crossing, each with its best figure.

Other targets: `make gds` writes the drawn core to `build/gds/fw_core.gds`,
`make model` compiles the model, `make layout_plot` draws the core's picture in
`doc/plots/`, `make record` renews the sign-off records in `doc/runs/`, `make plots`
the datasheet's wake-up, drift, rejection and supply-step curves, `make duty`, `make noise` and
`make en_levels` and `make short` the characterisation of `design/characterise.toml`,
`make model_bias_halved` the model check with the bias current halved,
`make mismatch300` the 300-sample mismatch record, `make wakeup_mismatch` the
wake-up over 20 mismatch samples at slow, at fast and at ff, 1.62 V, 125 C, `make crossings` the corner
crossings and the sf and fs corners of `design/crossings.toml`, and `make drawings` the comparison of the
redrawn core with the first drawing, and `make compensation` the comparison of the
indirect compensation with the Miller design before it. All of these run outside CI, and every file in
`doc/runs/` and `doc/plots/` is written by one of them.

## Layout of the repository

| Folder | Holds |
|---|---|
| spice/ | the top level `felrefwake.spice` and one file per leaf cell (`fw_core.spice` and `fw_trim.spice` are typed out by `gen_fw_core.py` and `gen_fw_trim.py`) |
| design/ | gm/ID table generation, the sizing script, the crossing corners and the characterisation configuration |
| benches/ | the ngspice testbenches, the trim pins' drivers, the block, settling and noise-share measurements, the model bench and the plot scripts |
| model/ | the Verilog-A behavioural model |
| signoff/ | the locked limits, both configurations and the pending list |
| layout/ | the gdstk script of the drawn core with its drawing primitives, its plot, and the centroid and wiring measurement |
| tests/ | tests of the measurements and the sizing, test cases and planted faults |
| doc/ | datasheet, design review, design failures, run records and plots |
