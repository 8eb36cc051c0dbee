felrefwake datasheet
====================

felrefwake is a buffered 1.200 V bandgap reference for SKY130 that is woken once per
conversion. It settles to within 0.1 % of its final value in at most 10 us from
``en`` rising, and it draws a few nanoamps while ``en`` is low, so you can power it
down between measurements instead of keeping it running.

Every figure in this datasheet is marked with its source. The core (the PNP array,
the resistor array and the error amplifier's input pair) is drawn, and "extracted
core" means that the macro was simulated with that layout extracted by Magic
(capacitance only) and the other four cells as schematics with junction areas and
estimated wire loads. "Schematic" means every cell as a schematic. The behavioural
model does not exist yet, so there are no figures from the model.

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
     - 1 runs the reference, 0 powers it down (CMOS level from vdd)
   * - vref
     - output
     - 1.200 V, pulled to vss while en is 0

Operating conditions
--------------------

The macro is specified from 1.62 to 1.98 V and from -40 to 125 C, driving 5 pF in
parallel with 20 kOhm. The corners below are those of every table in this
datasheet:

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

Source: extracted core. Run: ``make record``, which runs ``signoff run
signoff/felrefwake.toml`` as ``make check`` does and writes ``doc/runs/signoff.txt``.
The power-down current is taken at 125 C at every corner.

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

The enabled current at slow and fast comes from the wake-up bench of ``make plots``
(same source). It follows the constant-gm bias, which rises with the resistor and
transistor corners, so expect about 1.5 times the typical current at fast. The
limit is specified at tt alone.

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

Wake-up
-------

Take ``en`` high and wait 10 us before you sample vref. The sequence is the same
every time because power-down clamps every high-impedance node. The bias starts in
about 0.5 us. The error amplifier's output stage is held off until its first stage
is alive, the core start-up then pulls it on until vtop passes about 0.8 V, and the
loop settles while the buffer follows. A wake-up after 1 ms of sleep differs from
one out of a long power-down by under 1 ns and under 0.1 uV (``make record``, rows
long_sleep_shift and long_sleep_vref, at -40 C and 125 C).

.. image:: plots/wakeup.png

Source: extracted core, ``make plots``. vref stays below 1.236 V at every corner
and crossing while it settles (1.218 V at worst, ss with low passives). Before it
rises it can dip to about -40 mV for a few hundred nanoseconds at slow, when the
output stage turns on.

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

Power-down
----------

With en low every bias line is clamped, vtop and vref are pulled to vss, and the
start-up gate is held at vss. The power-down bench wakes the macro for 40 us, then
checks sleep after aborted wake-ups (en high for 0.3 to 2.0 us) and after a supply
ramp with en low. The worst case is 4.7 nA at fast and 125 C (source: extracted
core, ``make record``).

Drive ``en`` to the full vdd level. Driven at 1.62 V from a 1.98 V supply, the
en-gated clamps leak a few nanoamps and vref is 0.7 mV low at fast (0.9 mV with
high passives), from a probe deck of the second design review.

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
