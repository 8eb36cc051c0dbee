felrefwake datasheet
====================

felrefwake is a buffered 1.200 V bandgap reference for SKY130 that is woken once per
conversion. It settles to within 0.1 % of its final value in at most 10 us from
``en`` rising, and it draws a few nanoamps while ``en`` is low, so you can power it
down between measurements instead of keeping it running. A six-bit trim code,
found once at final test, sets the output to 1.2000 V within 0.6 mV at 27 C.

Every figure in this datasheet is marked with its source:

- **extracted core**: the macro as transistors, with the drawn core (the PNP array,
  the resistor array and the error amplifier's input pair) extracted by Magic
  (capacitance only) and the other five cells, the trim selector among them, as
  schematics with junction areas and estimated wire loads;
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
     - high runs the reference, low powers it down (levels and filter below)
   * - trim5 to trim0
     - input
     - trim code, trim5 the most significant bit; 32 is the untrimmed midpoint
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
   * - trim5 to trim0
     - static CMOS levels from vdd, changed only while en is low, driven
       through 1 kOhm in every bench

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

Source: extracted core, ``make record``; the model's wake-up time and the enabled
current at slow and fast are printed in the log of its model bench. The power-down
current is taken at 125 C at every corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - slow
     - fast
   * - Output voltage, untrimmed at code 32 (V)
     - 1.164 to 1.236, and 1.188 to 1.212 at tt
     - 1.2011
     - 1.1973
     - 1.1967
   * - Wake-up to 0.1 %, worst of 20 us and 2 us of sleep (us)
     - at most 10
     - 2.45
     - 4.12
     - 2.22
   * - Peak of vref during wake-up at code 32 (V)
     - at most 1.236
     - 1.2014
     - 1.1973
     - 1.2020
   * - Peak of vtop inside the macro during wake-up (V)
     - at most 1.272
     - 1.2433
     - 1.2316
     - 1.2424
   * - Peak of vref after low pulses on en of 5 ns to 1 us while running (V)
     - at most 1.236
     - 1.2025
     - 1.1973
     - 1.2158
   * - Box drift, -40 to 125 C (ppm/C)
     - at most 60
     - 24.4
     - 24.2
     - 25.1
   * - Supply rejection at 100 Hz (dB)
     - at least 50
     - 64.1
     - 59.7
     - 78.8
   * - Supply rejection at 100 kHz (dB)
     - stretch goal 35
     - 43.1
     - 41.1
     - 48.0
   * - Largest move of vref after a 100 mV supply step in 10 ns, down or up (mV)
     - at most 20
     - 8.2
     - 6.8
     - 9.7
   * - Time from that step until vref stays within 0.1 % (us)
     - at most 1
     - 0.95
     - 0.98
     - 0.85
   * - Power-down current at 125 C (nA)
     - at most 200
     - 6.03
     - 5.63
     - 6.81
   * - Enabled current less the 60 uA load current (uA)
     - at most 80 at tt
     - 63.3
     - 43.4
     - 95.1
   * - Error amplifier loop phase margin (deg)
     - at least 45
     - 61.4
     - 67.1
     - 54.4
   * - Buffer phase margin (deg)
     - at least 45
     - 67.6
     - 72.1
     - 61.9
   * - Model wake-up (us), source: model
     -
     - 2.47
     - 4.09
     - 2.23
   * - Model wake-up against the transistors (%), source: model and extracted core
     - at most 20
     - 0.66
     - 0.81
     - 0.48

The enabled current at slow and fast comes from the macro's wake-up that the
model bench simulates at each corner (printed as idd_on_ua). It follows the
constant-gm bias, which rises with the resistor and transistor corners, so expect
about 1.5 times the typical current at fast and 0.7 times at slow. The limit is
specified at tt alone.

Output mismatch, before trim, at tt and 27 C (source: extracted core):

.. list-table::
   :header-rows: 1

   * - Run
     - Samples
     - Sigma (mV)
   * - ``make record``
     - 30
     - 5.66
   * - ``make mismatch300``, recorded in ``doc/runs/mismatch_300.txt``
     - 300
     - 4.92

The trim (below) removes this error at test.

Trim
----

The core's divider ends its top two units at vtrim, and a string of 64 units of
the same resistor, in the same orientation, spans them from vtop to vtrim. Code k
on trim5 to trim0 selects the tap k units above vtrim, through a six-level tree
of LVT PMOS switches, onto the buffer's input. Loaded by the string, the top two
units carry about 68.6 mV, so one step is 1.071 mV (0.089 %) at tt and code 32 sits
near the untrimmed output. The buffer's input draws no current, so the switches
add no error. While en is low, every node of the tree and its output are clamped
to vss, so a wake-up after a long sleep starts as from power-down.

The trim is done once, at final test at 27 C and 1.8 V:

#. Drive code 32, take en high and read vref 10 us later.
#. Read vref the same way at codes 0 and 63, and take the step as their difference
   over 63. You can use the design step of 1.071 mV instead, at a cost of up to
   one step more error at the ends of the range.
#. Take code = 32 + round((1.2000 V - vref at code 32) / step), limited to 0 to 63.
#. Take en low, drive the code, wake again and read vref. Try the next code toward
   1.2 V as well, and keep whichever of the two reads closer.
#. Store the code in the chip's own non-volatile memory and drive trim5 to trim0
   from it, at static CMOS levels from vdd. Change the code only while en is low.

Source: extracted core, ``make record``, bench trim, which runs exactly these
steps on each mismatch sample with the step measured on the sample:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - slow
     - fast
   * - Trimmed vref at 27 C, every one of 30 mismatch samples (V)
     - 1.1988 to 1.2012
     - 1.19946 to 1.20048
     -
     -
   * - Largest trimmed error over the 30 samples (mV)
     -
     - 0.54
     -
     -
   * - Untrimmed vref over the same samples (V)
     -
     - 1.1880 to 1.2130
     -
     -
   * - Codes chosen over the same samples
     -
     - 20 to 43
     -
     -
   * - Step measured from codes 0 and 63 (mV)
     -
     - 1.060 to 1.080
     -
     -
   * - 1.2 V less vref at code 0 (mV)
     - at least 20
     - 33.2
     - 36.8
     - 37.5
   * - vref at code 63 less 1.2 V (mV)
     - at least 20
     - 34.3
     - 30.5
     - 29.8
   * - Box drift at codes 0 and 63 (ppm/C)
     - at most 60
     - 24.4
     - 24.2
     - 25.1
   * - Power-down current at codes 0 and 63, 125 C (nA)
     - at most 200
     - 6.03
     - 5.63
     - 6.81

The trimmed error stays within about half a step, well inside the 0.1 % window. The range, about 33 mV each way at tt, is six times the
untrimmed sigma.

The trim corrects the output at the temperature and supply of the test only. The
string divides the same resistor as the divider, so the drift keeps its shape at
every code (24.4 ppm/C box at tt, the same at codes 0, 32 and 63). A part without
mismatch still moves by about 4.8 mV over -40 to 125 C. Mismatch changes the
balance of the two temperature slopes, which a trim at one temperature does not
restore, so a trimmed part can move by more than that. Trim does not correct the
output noise (below), the supply dependence, or any shift after test such as
package stress.

Wake-up and conversion timing
-----------------------------

Take ``en`` high, wait 10 us, then sample vref for as long as the conversion needs,
and take ``en`` low. 10 us covers every corner with margin. If your part runs at
one known condition you can use the corner's figure above instead. After a fast
step of the supply, allow 1 us before you sample (see Supply steps).

The sequence is the same every time, because power-down clamps every
high-impedance node. The block benches give its steps at each corner (source:
extracted core, block benches bias_start and core_start as the model bench of
``make record`` runs them, printed in its log; the last row is the wakeup bench of
``make record``):

.. list-table::
   :header-rows: 1

   * - Step, from en rising
     - tt
     - slow
     - fast
   * - Bias current within 1 % of final (us)
     - 1.04
     - 1.31
     - 0.83
   * - Core start-up lets go of the output stage (us)
     - 0.97
     - 1.33
     - 0.88
   * - vtop at that moment (V)
     - 0.84
     - 0.77
     - 0.89
   * - Selected tap (vsel) within 0.1 % (us)
     - 2.43
     - 4.05
     - 2.20
   * - vref within 0.1 % (us)
     - 2.45
     - 4.12
     - 2.22

The wake-up runs in four steps. When en rises, a boost in the error amplifier
pulls the gate line of its PMOS sources (pbias, about 6 pF) down with some tens of
microamps until a replica of the diode units conducts, then lets the diode leg set
the last tens of millivolts. The boost fires once each wake-up and is re-armed by
power-down. As soon as the first stage lifts d2, the core start-up pulls the output
stage's gate g2 down through a diode-connected replica of the output device, so
that g2 stops where the output device sources a bounded current and vtop ramps
without racing past its value. The start-up lets go once vtop passes 0.77 to 0.98
V (every corner and crossing, and sf and fs), and the core loop takes vtop to its
value while the pair's gates settle through the sense taps. At tt and slow the
start-up can engage a second time for about 0.3 us after vtop sags at the first
release. The buffer's NMOS input pair follows the selected tap only once it passes
about 0.8 V, and the tap's source resistance (about 175 kOhm at code 32), the tree
and about 0.35 pF on vsel set how closely vsel follows vtop; the capacitor holds
the kick of the buffer's input pair as it comes alive. The last part of the
settling at slow is a slow approach of vtop, by 2 to 8 mV over about 1 us, which
the model does not follow in detail (see Behavioural model).

A wake-up after 1 ms of sleep differs from one out of a long power-down by under
1 ns and under 0.1 uV (``make record``, rows long_sleep_shift and long_sleep_vref,
at -40 C and 125 C).

.. image:: plots/wakeup.png

Source: extracted core, ``make plots``. At code 32 vref stays below 1.236 V at
every corner and crossing while it settles (1.2020 V at worst, at fast in ``make
record``; at most 1.2052 V at the crossings and at sf and fs in
``doc/runs/crossings.txt``). At other codes it can overshoot. Near codes 0 and 63
the selected tap follows vtop's rise at the start-up release, and vref rises above
1.236 V before it settles at fast and at 1.98 V, -40 C, and so do some trimmed
parts. Do not rely on vref staying below 1.236 V before the 10 us have passed. Inside
the macro, vtop rises ahead of the buffer and peaks at 1.2433 / 1.2316 / 1.2424 V at
tt / slow / fast (own row vtop_peak, at most 1.272 V, the level at which the
divided output would reach 1.236 V). Over 20 mismatch samples the wake-up takes
3.86 to 4.73 us at slow, 2.11 to 2.35 us at fast and 2.68 to 2.94 us at ff, 1.62 V,
125 C, and vtop peaks at up to 1.2426, 1.2530 and 1.2586 V there (``make
wakeup_mismatch``, ``doc/runs/wakeup_mismatch.txt``). At fs, 1.98 V, 125 C with low
passives vtop peaks at 1.3585 V, because the pair's gates still lag when the
start-up lets go and the amplifier does not yet move g2 (``doc/runs/crossings.txt``;
vref peaks at 1.2043 V there).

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
     - 7.47
     - 9.09
     - 7.23
   * - 1 kHz
     - 0.85
     - 0.84
     - 1.06
   * - 2 kHz
     - 1.70
     - 1.69
     - 2.11
   * - 5 kHz
     - 4.25
     - 4.21
     - 5.27
   * - 10 kHz
     - 8.50
     - 8.42
     - 10.5
   * - 20 kHz
     - 17.0
     - 16.8
     - 21.1
   * - 50 kHz
     - 42.5
     - 42.1
     - 52.7
   * - 50 kHz, extracted core
     - 40.8
     - 38.7
     - 52.2
   * - model against extracted core at 50 kHz
     - +4.1 %
     - +8.8 %
     - +1.0 %

The current scales with the rate, because the power-down current (0.6 to 6.8 nA at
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
     - 12,780
     - 12,900
     - 12,410
   * - Density at 1 kHz (nV/sqrt(Hz))
     - 1,520
     - 1,508
     - 1,523
   * - Density at 100 kHz (nV/sqrt(Hz))
     - 721
     - 674
     - 785
   * - Integrated, 10 Hz to 1 MHz (uV rms)
     - 708
     - 597
     - 853
   * - Share of the 0.1 % settling band (1.2 mV)
     - 59 %
     - 50 %
     - 71 %

The noise bench also gives each block's share of the integrated noise power
(``benches/noise_share.py`` sums ngspice's contribution of every device, and
checks that they add up to the total):

.. list-table::
   :header-rows: 1

   * - Block
     - tt
     - slow
     - fast
   * - Error amplifier, less its input pair
     - 44.3 %
     - 45.9 %
     - 42.8 %
   * - Input pair (in the core)
     - 23.1 %
     - 20.4 %
     - 25.3 %
   * - Core resistors
     - 20.8 %
     - 18.9 %
     - 22.1 %
   * - Core PNPs
     - 5.6 %
     - 6.6 %
     - 4.8 %
   * - Bias generator
     - 4.4 %
     - 6.2 %
     - 3.4 %
   * - Output buffer
     - 1.3 %
     - 1.4 %
     - 1.2 %
   * - Trim string and selector
     - 0.6 %
     - 0.6 %
     - 0.5 %
   * - Core start-up, and the bench's own resistors
     - under 0.001 %
     - under 0.001 %
     - under 0.001 %

The largest single devices at tt are Q1 and the four units of the error
amplifier's NMOS mirror (xmn5a to xmn5d), 3.5 % each. With the indirect
compensation the integrated noise rose from 657 / 539 / 816 uV rms, the record of
``make noise`` on the Miller design (tree 361c002); the cause has not been
traced. The wake-up rework left it within 5 uV rms. The noise bandwidth is the core loop's,
which the wake-up needs, so no filter is placed after the core.

Note that the noise is large against the settling band. Flicker noise
dominates below a few kilohertz, and the density is still 430 to 840 nV/sqrt(Hz) at
1 MHz, so the 1 MHz limit leaves some out. The noise is
stationary, so it does not move the wake-up time, but a single sample of vref
carries it. Filter vref or average over the conversion where the 0.1 % accuracy
must hold sample by sample. ngspice's transient has no device noise, so the
wake-up figures above do not include it.

Temperature and supply
----------------------

.. image:: plots/drift.png

.. image:: plots/psrr.png

Source: extracted core, ``make plots``. The output curvature peaks near 45 C.
Without mismatch, the supply rejection at the three corners is 60 to 78 dB at low
frequency. It holds to 4 to 13 kHz, falls by about 20 dB a decade above that,
following the core loop's gain, and reaches 43.1 / 41.1 / 48.0 dB at 100 kHz at tt /
slow / fast (``make record``). It is least, 14 to 17 dB, near 1 MHz, above the core
loop's crossover (350 to 590 kHz), and rises again to 25 to 33 dB towards 10 MHz. At
the corner crossings and at sf and fs the 100 kHz figure is 35.5 to 47.6 dB, but
33.4 dB at ff, 1.62 V, 125 C (``doc/runs/crossings.txt``). Mismatch spreads the
low-frequency rejection widely, and at slow some parts fall below 50 dB.

Supply steps
------------

.. image:: plots/supply_step.png

The supply-step bench wakes the macro at 1 us, steps vdd by 100 mV in 10 ns at 15
us (down at tt and fast, up at slow, so that the supply stays within 1.62 to 1.98
V) and steps it back 10 us later. It drives the buffer alone from an ideal 1.2 V
source beside the macro, with the same load, so the buffer's own share is visible.
Source: extracted core, ``make record`` (bench supply_step, figures printed in the
run's logs and in ``doc/runs/compensation.txt``), plot by ``make plots``:

.. list-table::
   :header-rows: 1

   * - After a 100 mV step in 10 ns, worst of the step and its return
     - Limit
     - tt
     - slow
     - fast
   * - Largest move of vref (mV)
     - at most 20
     - 8.2
     - 6.8
     - 9.7
   * - Until vref stays within 0.1 % (us)
     - at most 1
     - 0.95
     - 0.98
     - 0.85
   * - Largest move of the buffer alone (mV)
     -
     - 4.4
     - 4.5
     - 4.2
   * - Until the buffer alone stays within 0.1 % (us)
     -
     - 0.04
     - 0.05
     - 0.04
   * - Largest move of vtop, the core's output (mV)
     -
     - 14.9
     - 14.7
     - 15.5

Both amplifiers are compensated indirectly: each one's compensation capacitor
returns from its output into the source of its NMOS cascode, so the gate of its
PMOS output stage is free to follow the supply, and a capacitor from that gate to
vdd makes it do so. The buffer's share is a spike of about 4 mV that is gone in 50
ns. What remains is the core's: vtop moves by about 15 mV and the core loop, with
its crossover of 350 to 590 kHz, takes it back in band in under 1 us. At the
corner crossings and at sf and fs the move is at most 11.7 mV and the return at
most 0.98 us (``doc/runs/crossings.txt``). On the Miller design before it (tree 361c002, with
the same bench) the same step moved vref by 78.6 to 87.8 mV and took 1.04 to 1.61
us to return (``make compensation``, ``doc/runs/compensation.txt``).

So, after a fast step of 100 mV, wait 1 us before you sample. Slower steps and
ripple are governed by the rejection curve above. A dip of the supply with 1 us
edges has not been run on this design.

Power-down and the enable input
-------------------------------

With en low every bias line is clamped, vtop and vref are pulled to vss, and the
start-up gate and every node of the trim selector are held at vss. The power-down
bench wakes the macro for 40 us, then checks sleep after aborted wake-ups (en high
for 0.3 to 2.0 us) and after a supply ramp with en low. The worst case is 6.8
nA at fast and 125 C, at code 32 and at codes 0 and 63 alike (source: extracted
core, ``make record``).

en is filtered before it reaches the power-down clamps. en must stay low for
about 50 ns (fast) to 100 ns (slow) before the macro powers down, so a low glitch
of 20 ns or less is ignored and vref does not move. Once powered down, the macro
stays down for at least 0.26 us (fast) to 0.81 us (slow), so that every clamp
completes, and if en returns high sooner the wake-up starts when that time ends.
A rising en reaches the clamps after 6 to 16 ns, which adds the same to the
wake-up. The filter draws no current while en is steady. To power the macro down,
hold en low for at least 200 ns. The en_glitch bench drives low pulses of 5
ns, 20 ns, 200 ns and 1 us while the macro runs; vref peaks at 1.2025 / 1.1973 / 1.2158 V at tt /
slow / fast after them (own row en_glitch_peak, at most 1.236 V, ``make record``),
and after the 5 and 20 ns pulses it never leaves its 0.1 % band.

The en pin drives one CMOS inverter, which leaks when en is held above ground,
while the clamps see the filtered level at full swing. Source: extracted core,
``make en_levels``
(``doc/runs/en_levels.txt``); the power-down current is taken at 125 C at every
corner.

.. list-table::
   :header-rows: 1

   * - en held at
     - tt (nA)
     - slow (nA)
     - fast (nA)
   * - 0 V
     - 6.0
     - 5.6
     - 6.8
   * - 0.2 V
     - 6.6
     - 5.7
     - 10.0
   * - 0.3 V
     - 10.1
     - 6.0
     - 27.9
   * - 0.4 V (outside the low level)
     - 35.6
     - 9.5
     - 138.4

With en driven to vdd - 0.18 V or vdd - 0.36 V while running, the en_high bench
prints a vref shift of 0.000 mV at every corner, because only the input inverter
sees the pin.

Drive ``en`` from a gate on the same vdd. At 0.4 V the input inverter's NMOS
carries most of the 138 nA at fast, so hold en below 0.3 V while asleep.

Supply ramps and output shorts
------------------------------

With en tied to vdd, both self-biased loops start on a supply ramp. On a 1 us
ramp vref stays within its window once it has entered it, at every corner and
crossing (rows core_start_fast and core_start_slow, ``make record`` and ``make
crossings``). On a 1 ms ramp vref rises above 1.236 V while vdd passes about 1.3
to 1.4 V, which is below the supply range: 1.2366 V at tt (vdd 1.31 V), 1.2594 V at
sf, 1.8 V, 27 C (vdd 1.35 V) and 1.2442 V at ss with low passives, -40 C (vdd
1.34 V). At slow and fast and at the other crossings it stays at or below 1.2129 V
(``make record``, ``make crossings``). Once vdd is inside its range,
vref is inside its window. If your load cannot accept this, hold en low until vdd
has reached 1.62 V. The ramp benches print the peak of vref and the supply at that
moment.

Shorted to vdd through 1 kOhm while running, vref is pulled to 1.71 / 1.54 / 1.88 V
at tt / slow / fast. After the short is released it falls to 0.67 / 0.54 / 0.74 V
and is back within 0.1 % after 0.76 / 0.62 / 0.74 us. Shorted to vss through 1
kOhm, the buffer holds vref at 1.19 / 1.03 / 1.20 V and the supply draws 1.31 /
1.13 / 1.35 mA. After release vref overshoots to 1.77 / 1.59 / 1.94 V and is back
within 0.1 % after 0.65 / 0.71 / 0.55 us (source: extracted core, ``make short``,
``doc/runs/short.txt``). Neither short harms the macro, and no state is left
behind.

Behavioural model
-----------------

``model/felrefwake.va`` has the macro's pins (vdd, vss, en, trim5 to trim0, vref)
and is compiled by ``make model`` with OpenVAF into ``build/model/felrefwake.osdi``,
which ngspice loads with ``osdi`` (or ``pre_osdi``). Instantiate it as ``nref vdd
vss en trim5 trim4 trim3 trim2 trim1 trim0 vref fw_model`` with ``.model fw_model
felrefwake`` and the parameters below. It models:

- the bias current rising after en, within 1 % at ``bias_start``;
- the core start-up pulling vtop up at ``pull_slew`` until it lets go at
  ``release_time`` with vtop at ``vtop_release``;
- the core after the release as a first-order approach of vtop to
  ``vtop_final`` with the time constant ``core_tau``;
- the divider to ``vtrim_final`` and the tap that the trim code selects on the
  string from vtrim to vtop, each pin a logic level at half the supply;
- the buffer in unity gain as an integrator with its crossover ``buffer_ugf`` and
  its excess phase at crossover, ``90 - buffer_pm`` degrees, as a delay built from
  four lags (the measured loop gain falls at 20 dB a decade while its phase falls
  in proportion to frequency);
- the supply current, ``idd_sleep`` asleep and ``idd_on`` plus the load current
  when enabled.

The model bench (``signoff/felrefwake.toml``, bench ``model``) simulates
bias_start, core_start, the buffer's loop bench and the macro's wake-up at the
corner, sets the parameters from the block benches, and compares the two wake-up
times. ``core_tau`` is set so that the selected tap reaches its 0.1 % band at the
time that the core_start bench prints as ``vsel_settle_us``::

    core_tau = (vsel_settle_us - release_us) / ln(|vtop_release - vtop_final| / (0.001 vtop_final))

That time includes the core loop's settling, the slow approach of the sense taps,
a second pull of the start-up where one occurs, and the lag of vsel behind vtop
through the trim tree and its 0.35 pF, which no loop figure gives. The model's vref
therefore meets the 0.1 % band close to when the transistors' does, and the
model_wakeup row checks the buffer, the output stage with its load and how the
blocks fit together, not whether a loop figure predicts the core's settling. The
model does not follow the transistors' waveform on the way: at tt and slow it
enters the 1 % band a few tenths of a microsecond early. The bench refuses a core
whose tap at code 32 lies more than 0.5 mV from the string's midpoint, because the
model places every code on a straight line from vtrim to vtop, and a core whose
tap never settles or is already inside its band at the release. The block figures
behind the parameters at each corner are printed in ``doc/runs/duty.txt``. The
model does not include noise, the supply rejection, drift, the buffer's input range
or its slew, so use it for timing and current, and the transistors for accuracy.

With the bias current halved in a copy (``make model_bias_halved``,
``doc/runs/model_bias_halved.txt``), the transistors slow from 2.45 to 4.69 us at tt
and the model from 2.47 to 4.63 us (1.2 %), with the start-up letting go at
0.84 V, so the model follows a change in the circuit rather than a fitted number.

Drawn core
----------

.. image:: plots/fw_core_layout.png

The drawn core is 173.9 by 132.2 um (22,989 um2, ``doc/runs/signoff_fw_core.txt``)
and is written by ``layout/fw_core_layout.py`` with the primitives of
``layout/primitives.py`` (``make gds``, picture by ``make layout_plot``). Its
origin is the outer corner of the substrate ring, whose p+ implant reaches
0.125 um beyond the ring on every side, so the outline runs from (-0.125, -0.125)
to (173.785, 132.065) um and holds every layer. Nine PNPs sit in a 5 by 5 array of
the kit's own cell with Q1 at the centre and its eight Q2 around it, ringed by 16
dummies, between the two columns of the input pair. The 95 resistor units are one
row of equal res_high_po_1p41 segments in one orientation with two shorted dummies
tied to vss at each end. The arms that set the output lie at the centre of the
row: R1's two units either side of the divider's first lower unit, then the two
upper divider units and the taps. Legs A and B mirror each other about the centre
in ABBA order, so both have the same centroid and the same spread. The input pair's
eight fingers are cross-coupled as ABBA over BAAB, each on its own diffusion with
identical source and drain contacts, with the buses ordered d1, tail, d2 so that
the tail couples equally into both drains. Every Q1 and Q2 emitter carries the
same metal, and no net but qa and qb, which drop between the PNP columns to their
own emitters, crosses the array. The trim string is not drawn yet, and fw_trim is
simulated as a schematic.

``signoff run signoff/fw_core.toml`` (recorded in ``doc/runs/signoff_fw_core.txt``)
finds zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS
match in netgen, and 732 fF of extracted wiring. The centroid measurement
(``layout/centroid.py``, its full log at the end of the same record) reads the GDS
and gives the centroid offset of each matched set and its spread (the mean squared
distance of its units from the common centroid):

.. list-table::
   :header-rows: 1

   * - Matched set
     - Centroid offset (um)
     - Spread (um2)
   * - Q1 against the Q2 group
     - 0.000
     - 1.9 against 64.1
   * - R2a against R2b
     - 0.000
     - 2389.2 against 2389.2
   * - tap A against tap B
     - 0.000
     - 293.6 against 293.6
   * - R1 against leg A, and against leg B
     - 0.000
     - 171.5 against 1768.2
   * - divider upper part against lower part
     - 0.000
     - 179.4 against 2544.6
   * - pair A fingers against B fingers
     - 0.000
     - 2997.8 against 2997.8

A linear gradient moves no ratio. The spreads of R1 and the divider differ from
their partners' because two units cannot spread as far as 27 or 33, so a bow in
the sheet resistance can still move those ratios.

Capacitance-only extraction cannot see wiring resistance, so the measurement also
sums the drawn wiring of each arm from the GDS, with the sheet and contact
resistances of the kit's Magic technology file (section extract) and the unit
resistance of the kit's res_high_po_1p41 model:

.. list-table::
   :header-rows: 1

   * - Arm
     - Resistance (kOhm)
     - Wiring (Ohm)
     - Wiring share (%)
   * - R2a, vtop to sa
     - 185.62
     - 78.9
     - 0.0425
   * - R2b, vtop to sb
     - 185.62
     - 79.3
     - 0.0427
   * - tap A, sa to qa
     - 21.21
     - 12.7
     - 0.0599
   * - tap B, sb to rb
     - 21.21
     - 11.3
     - 0.0532
   * - R1, rb to qb
     - 21.21
     - 8.3
     - 0.0390
   * - divider upper, vtop to vtrim
     - 21.21
     - 9.0
     - 0.0422
   * - divider lower, vtrim to vss
     - 350.03
     - 132.9
     - 0.0380

Partner arms differ by at most 0.0067 % (tap A against tap B), which moves vref
by well under 0.1 mV. Each arm's own share, 0.04 to 0.06 %, comes mostly from the
unit heads' contacts, which every unit has alike.

With the core driven through 1 kOhm, its sense nodes balance at a vtop of 1.2353 V
(tt), 1.2317 V (slow) and 1.2312 V (fast).

``make drawings`` (``doc/runs/drawings.txt``) compares the redrawn core with the
first drawing at tt. The first drawing's tree has no trim, so the same benches
also run on this tree with fw_core as its schematic:

.. list-table::
   :header-rows: 1

   * - At tt
     - First drawing, no trim
     - Redrawn core, code 32
     - Schematic core, code 32
   * - Wake-up (us)
     - 3.96
     - 2.45
     - 2.93
   * - Box drift (ppm/C)
     - 24.43
     - 24.42
     - 24.42
   * - Mismatch sigma, 30 samples (mV)
     - 4.75
     - 5.66
     - 6.11

The first drawing's tree also has the Miller-compensated amplifiers and the old
start-up, so its wake-up is not comparable with this tree's. With the schematic
core the start-up also engages twice at tt, and the wake-up ends 0.48 us later in
the last approach to the 0.1 % band; that difference has not been traced. A
30-sample sigma scatters by about 13 % (one standard error), so the mismatch
column differs within about two standard errors. The 300-sample runs give
4.92 mV here and gave 5.35 mV on the first drawing.

Corner crossings
----------------

Each bench was also run once outside CI on the extracted core at four crossings
(ff with low passives, 1.62 V, 125 C; ss with high passives, 1.62 V, 125 C; ss with
low passives at -40 C; ff with high passives at 125 C) and at the skewed processes
sf and fs (1.8 V and 27 C; sf at 1.62 V and -40 C with high passives; fs at 1.98 V
and 125 C with low passives), without mismatch. The core start-up bench and the
model bench ran there too. Every binding row and every own row stayed met except
one: the loop margins are at least 53.4 deg (core) and 61.4 deg (buffer), a 100 mV
step moves vref by at most 11.7 mV and it is back in band within 0.98 us, the
trim range kept at least 27.2 mV each way, vref peaks at most at 1.2052 V during
a wake-up at code 32, the start-up lets go at 0.81 to 0.96 V, and the model's
wake-up is within 5.0 % of the transistors' (4.95 % at sf, 1.8 V, 27 C). The miss
is vtop's peak at fs, 1.98 V, 125 C with low passives, 1.3585 V against the own row's
1.272 V (see Wake-up and conversion timing). The enabled current, specified at tt
alone, is 87 uA at ff, 1.62 V, 125 C and 96 uA at fs, 1.98 V, 125 C, and the
stretch row psrr_100khz is 33.4 dB at ff, 1.62 V, 125 C, short of its 35 dB. The
record is ``doc/runs/crossings.txt`` (``make crossings``).

Not yet characterised
---------------------

- The trim string and selector as drawn: fw_trim is simulated as a schematic with
  estimated wire loads.
- Trim at other temperatures and supplies than 27 C and 1.8 V, and the trimmed
  output over mismatch at slow and fast.
- Supply disturbances other than the 100 mV, 10 ns step and the small-signal
  rejection curve, such as dips with slow edges or steps larger than 100 mV.
- Noise above 1 MHz and its effect on a sampling converter's input.
- Load and line regulation away from the 5 pF and 20 kOhm load and the three
  corner supplies.
