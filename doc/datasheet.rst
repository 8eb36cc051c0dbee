felrefwake datasheet
====================

felrefwake is a buffered 1.200 V bandgap reference for SKY130 that is woken once per
conversion. It settles to within 0.1 % of its final value in at most 10 us from
``en`` rising, and it draws a few nanoamps while ``en`` is low, so you can power it
down between measurements instead of keeping it running.

Every figure in this datasheet is marked with its source:

- **extracted core**: the macro as transistors, with the drawn core (the PNP array,
  the resistor array and the error amplifier's input pair) extracted by Magic
  (capacitance only) and the other four cells as schematics with junction areas and
  estimated wire loads;
- **schematic**: every cell as a schematic (no figure below needs it any more);
- **model**: the behavioural model ``model/felrefwake.va``, whose parameters come
  from block benches simulated with the extracted core at the same corner.

Each figure also names the run that made it. ``make record`` runs ``signoff run
signoff/felrefwake.toml`` as ``make check`` does and writes ``doc/runs/signoff.txt``.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd
     - supply
     - 1.62 to 1.98 V
   * - vss
     - ground
     - substrate and PNP collectors
   * - en
     - input
     - high runs the reference, low powers it down (levels below)
   * - vref
     - output
     - 1.200 V into 5 pF in parallel with 20 kOhm, pulled to vss while en is low

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply vdd
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 125 C
   * - Load on vref
     - 5 pF in parallel with 20 kOhm (60 uA at 1.2 V)
   * - en low level
     - 0 to 0.3 V
   * - en high level
     - vdd - 0.36 V to vdd
   * - en edges
     - driven through 1 kOhm with 1 ns edges in every bench

The corners of every table below are:

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Resistors and capacitors
     - Supply
     - Temperature
   * - tt
     - typical
     - typical
     - 1.8 V
     - 27 C
   * - slow
     - ss
     - high
     - 1.62 V
     - -40 C
   * - fast
     - ff
     - low
     - 1.98 V
     - 125 C

Electrical characteristics
--------------------------

Source: extracted core, ``make record``, except the model's wake-up time, which
``make duty`` prints (``doc/runs/duty.txt``) from the same simulations as the model
bench. The power-down current is taken at 125 C at every corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - slow
     - fast
   * - Output voltage (V)
     - 1.164 to 1.236, and 1.188 to 1.212 at tt
     - 1.2001
     - 1.1963
     - 1.1957
   * - Wake-up to 0.1 %, worst of 20 us and 2 us of sleep (us)
     - at most 10
     - 3.96
     - 5.05
     - 2.97
   * - Peak of vref during wake-up (V)
     - at most 1.236
     - 1.2075
     - 1.1963
     - 1.2101
   * - Box drift, -40 to 125 C (ppm/C)
     - at most 60
     - 24.4
     - 24.2
     - 25.1
   * - Supply rejection at 100 Hz (dB)
     - at least 50
     - 64.0
     - 59.6
     - 74.8
   * - Supply rejection at 100 kHz (dB)
     - stretch goal 35
     - 13.9
     - 11.7
     - 16.4
   * - Power-down current at 125 C (nA)
     - at most 200
     - 4.20
     - 3.94
     - 4.73
   * - Enabled current less the 60 uA load current (uA)
     - at most 80 at tt
     - 61.6
     - 42.0
     - 93.3
   * - Error amplifier loop phase margin (deg)
     - at least 45
     - 64.2
     - 68.9
     - 57.9
   * - Buffer phase margin (deg)
     - at least 45
     - 68.9
     - 73.2
     - 62.4
   * - Model wake-up (us), source: model
     - 
     - 3.82
     - 4.68
     - 3.32
   * - Model wake-up against the transistors (%), source: model and extracted core
     - at most 20
     - 3.6
     - 7.2
     - 11.9

The enabled current at slow and fast comes from the macro's wake-up that the
model bench simulates at each corner (printed as idd_on_ua in
``doc/runs/duty.txt``). It follows the constant-gm bias, which rises
with the resistor and transistor corners, so expect about 1.5 times the typical
current at fast and 0.7 times at slow. The limit is specified at tt alone. At ff,
1.62 V and 125 C it is 86 uA (``make crossings``).

Output mismatch, before trim, at tt and 27 C (source: extracted core):

.. list-table::
   :header-rows: 1

   * - Run
     - Samples
     - Sigma (mV)
   * - ``make record``
     - 30
     - 4.75
   * - ``make mismatch300``, recorded in ``doc/runs/mismatch_300.txt``
     - 300
     - 5.35

The 95 % bound on the untrimmed output is 1.28 times the 30-sample sigma, 6.1 mV.

Wake-up and conversion timing
-----------------------------

Take ``en`` high, wait 10 us, then sample vref for as long as the conversion needs,
and take ``en`` low. 10 us covers every corner with margin. If your part runs at
one known condition you can use the corner's figure above instead. Hold the supply
steady while you sample (see Temperature and supply).

The sequence is the same every time, because power-down clamps every
high-impedance node. The block benches give its steps at each corner (source:
extracted core, block benches bias_start and core_start as the model runs them,
printed in ``doc/runs/duty.txt``; the last row is the wakeup bench of ``make
record``):

.. list-table::
   :header-rows: 1

   * - Step, from en rising
     - tt
     - slow
     - fast
   * - Bias current within 1 % of final (us)
     - 0.38
     - 0.46
     - 0.32
   * - Core start-up lets go of the output stage (us)
     - 2.32
     - 3.29
     - 1.75
   * - vtop at that moment (V)
     - 0.79
     - 0.77
     - 0.95
   * - vref within 0.1 % (us)
     - 3.96
     - 5.05
     - 2.97

The error amplifier's output stage is held off until its first stage is alive,
the core start-up then pulls it on until vtop passes about 0.8 V, and the core
loop settles while the buffer follows. The buffer's NMOS input pair follows vbg
only once vbg passes about 0.8 V, so vref stays near vss for the first 2 to 3.5 us.
A wake-up after 1 ms of sleep differs from one out of a long power-down by under
1 ns and under 0.1 uV (``make record``, rows long_sleep_shift and long_sleep_vref,
at -40 C and 125 C).

.. image:: plots/wakeup.png

Source: extracted core, ``make plots``. vref stays below 1.236 V at every corner
and crossing while it settles (1.218 V at worst, ss with low passives). Before it
rises it can dip to about -40 mV for a few hundred nanoseconds at slow, when the
output stage turns on.

Duty-cycled supply current
--------------------------

When the macro is woken once per conversion, its average supply current is the
enabled current (load included) times the share of time that ``en`` is high, plus
the power-down current. The curve below holds ``en`` high for the model's wake-up
time plus a conversion window of 5 us at each corner, drives the 5 pF and 20 kOhm
load, and averages over two periods after the first.

.. image:: plots/duty.png

Source: model, ``make duty`` (``doc/runs/duty.txt``), with the macro at 50 kHz
(extracted core) beside it. Currents are in uA, load included:

.. list-table::
   :header-rows: 1

   * - Conversion rate
     - tt
     - slow
     - fast
   * - en high for (us)
     - 8.82
     - 9.68
     - 8.32
   * - 1 kHz
     - 0.93
     - 0.79
     - 1.18
   * - 2 kHz
     - 1.86
     - 1.58
     - 2.35
   * - 5 kHz
     - 4.66
     - 3.94
     - 5.86
   * - 10 kHz
     - 9.32
     - 7.88
     - 11.7
   * - 20 kHz
     - 18.6
     - 15.8
     - 23.4
   * - 50 kHz
     - 46.6
     - 39.4
     - 58.6
   * - 50 kHz, extracted core
     - 45.0
     - 38.6
     - 56.7
   * - model against extracted core at 50 kHz
     - +3.4 %
     - +2.0 %
     - +3.4 %

The current scales with the rate, because the power-down current (0.1 to 4.7 nA at
the corner's own temperature) is under 0.5 % of the average even at 1 kHz. A
shorter conversion window saves current in proportion: each microsecond of ``en``
high costs about 0.12 uA per kHz of conversion rate at tt, load included.

Output noise
------------

.. image:: plots/noise.png

Source: extracted core, ``make noise`` (``doc/runs/noise.txt``), ngspice ``.noise``
at the running operating point with the 5 pF and 20 kOhm load.

.. list-table::
   :header-rows: 1

   * - Output noise
     - tt
     - slow
     - fast
   * - Density at 10 Hz (nV/sqrt(Hz))
     - 12,770
     - 12,890
     - 12,400
   * - Density at 1 kHz (nV/sqrt(Hz))
     - 1,518
     - 1,506
     - 1,520
   * - Density at 100 kHz (nV/sqrt(Hz))
     - 722
     - 672
     - 786
   * - Integrated, 10 Hz to 1 MHz (uV rms)
     - 726
     - 604
     - 886
   * - Share of the 0.1 % settling band (1.2 mV)
     - 61 %
     - 50 %
     - 74 %

Note that the noise is large against the settling band. Flicker noise
dominates below a few kilohertz, and the density is still 500 to 950 nV/sqrt(Hz) at
1 MHz, so the 1 MHz limit leaves some out (about 1.2 mV rms from 10 Hz to 10 MHz at
tt, from a one-off run of the same deck with the band widened, not a project
bench). The noise is
stationary, so it does not move the wake-up time, but a single sample of vref
carries it. Filter vref or average over the conversion where the 0.1 % accuracy
must hold sample by sample. ngspice's transient has no device noise, so the
wake-up figures above do not include it.

Temperature and supply
----------------------

.. image:: plots/drift.png

.. image:: plots/psrr.png

Source: extracted core, ``make plots``. The output curvature peaks near 45 C. The
supply rejection is about 60 to 75 dB up to a few hundred hertz and falls by 20 dB
a decade above that, following the core loop's gain, which is why the 100 kHz
stretch goal is missed. For the same reason a fast supply step disturbs vref: a dip
from 1.8 V to 1.62 V and back with 1 us edges takes vref to 1.140 to 1.256 V for
1.8 us at tt (extracted core, a probe deck of the second design review, not a
project bench). Hold the supply steady during a conversion.

Power-down and the enable input
-------------------------------

With en low every bias line is clamped, vtop and vref are pulled to vss, and the
start-up gate is held at vss. The power-down bench wakes the macro for 40 us, then
checks sleep after aborted wake-ups (en high for 0.3 to 2.0 us) and after a supply
ramp with en low. The worst case is 4.7 nA at fast and 125 C (source: extracted
core, ``make record``).

The enable inverter leaks when en is held above ground, and the en-gated PMOS
clamps leak when en is held below vdd. Source: extracted core, ``make en_levels``
(``doc/runs/en_levels.txt``); the power-down current is taken at 125 C at every
corner.

.. list-table::
   :header-rows: 1

   * - en held at
     - tt (nA)
     - slow (nA)
     - fast (nA)
   * - 0 V
     - 4.2
     - 3.9
     - 4.7
   * - 0.2 V
     - 5.9
     - 4.4
     - 11.1
   * - 0.3 V
     - 16.0
     - 7.4
     - 41.0
   * - 0.4 V (outside the low level)
     - 80.2
     - 31.2
     - 200.7

.. list-table::
   :header-rows: 1

   * - en driven to
     - tt, vref shift (mV)
     - slow, vref shift (mV)
     - fast, vref shift (mV)
   * - vdd - 0.18 V
     - 0.000
     - 0.000
     - -0.017
   * - vdd - 0.36 V
     - -0.001
     - 0.000
     - -0.675

Drive ``en`` from a gate on the same vdd. At 0.4 V the inverter's NMOS carries
almost all of the 200 nA at fast, so hold en below 0.3 V while asleep.

Behavioural model
-----------------

``model/felrefwake.va`` has the macro's pins (vdd, vss, en, vref) and is compiled
by ``make model`` with OpenVAF into ``build/model/felrefwake.osdi``, which ngspice
loads with ``osdi`` (or ``pre_osdi``). Instantiate it as ``nref vdd vss en vref
fw_model`` with ``.model fw_model felrefwake`` and the parameters below. It
models:

- the bias current rising after en, within 1 % at ``bias_start``;
- the core start-up pulling vtop up at ``pull_slew`` until it lets go at
  ``release_time`` with vtop at ``vtop_release``;
- the core loop as an integrator with its crossover ``core_ugf`` and its excess
  phase at crossover, ``90 - core_pm`` degrees, as a delay built from four lags
  (the measured loop gain falls at 20 dB a decade to 1 MHz while its phase falls
  in proportion to frequency);
- the divider to ``vbg_final`` and the buffer in unity gain with the same loop
  form, from ``buffer_ugf`` and ``buffer_pm``;
- the supply current, ``idd_sleep`` asleep and ``idd_on`` plus the load current
  when enabled.

The model bench (``signoff/felrefwake.toml``, bench ``model``) simulates
bias_start, core_start, both loop benches and the macro's wake-up at the corner,
sets the parameters from them, and compares the two wake-up times. The block
figures behind the parameters at each corner are printed in ``doc/runs/duty.txt``. The model does not include
noise, the supply rejection, drift, the buffer's input range or its slew, so use
it for timing and current, and the transistors for accuracy.

With the bias current halved in a copy (``make model_bias_halved``,
``doc/runs/model_bias_halved.txt``), the transistors slow from 3.96 to 6.08 us at
tt and the model from 3.82 to 5.80 us, so the model follows a change in the
circuit rather than a fitted number.

Drawn core
----------

.. image:: plots/fw_core_layout.png

The drawn core is 177.3 by 113.1 um (20,055 um2) and is written by
``layout/fw_core_layout.py`` (``make gds``, picture by ``make layout_plot``). Nine
PNPs sit in a 5 by 5 array of the kit's own cell with Q1 at the centre and its eight
Q2 around it, ringed by 16 dummies. The 95 resistor units are one row of equal
res_high_po_1p41 segments in one orientation, each group mirrored about the
divider's upper unit at the centre, with two shorted dummies tied to vss at each
end. The input pair's eight fingers are cross-coupled as ABBA over BAAB, each on its
own diffusion with identical source and drain contacts, framed by p-tap, with the
end dummies tied as tail, vss, tail.

``signoff run signoff/fw_core.toml`` (recorded in ``doc/runs/signoff_fw_core.txt``)
finds zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS
match in netgen, and 730 fF of extracted wiring. The centroid measurement
(``layout/centroid.py``) reads the GDS and gives, for a linear gradient of 1 % per
mm:

.. list-table::
   :header-rows: 1

   * - Matched set
     - Centroid offset (um)
     - Ratio error (ppm)
   * - Q1 against the Q2 group
     - 0.000
     - 0.0
   * - leg A against leg B, taps included
     - 0.120
     - 1.2
   * - R1 against R2
     - 0.000
     - 0.0
   * - divider upper part against lower part
     - 0.000
     - 0.0
   * - pair A fingers against B fingers
     - 0.000
     - 0.0

With the core driven through 1 kOhm, its sense nodes balance at a vtop of 1.2353 V
(tt), 1.2317 V (slow) and 1.2312 V (fast).

Corner crossings
----------------

Each bench was also run once outside CI on the extracted core at ff with low
passives, 1.62 V and 125 C, at ss with high passives, 1.62 V and 125 C, and with
passives against transistors (ss with low passives at -40 C, ff with high passives
at 125 C). Every binding row stayed met. The enabled current, specified at tt
alone, is 86 uA at ff, 1.62 V, 125 C. The record is ``doc/runs/crossings.txt``
(``make crossings``).

Not yet characterised
---------------------

- Trim: the untrimmed output is held to 1 % at tt. Trim pins and a production trim
  procedure are later work.
- Supply steps and noise on vdd during a conversion beyond the two rejection
  figures and the probe above.
- Noise above 1 MHz and its effect on a sampling converter's input.
- Load and line regulation away from the 5 pF and 20 kOhm load and the three
  corner supplies.
- The model away from the three corners.
