felrefwake datasheet
====================

felrefwake is a buffered 1.200 V bandgap reference for SKY130 that is woken once per
conversion. It settles to within 0.1 % of its final value in at most 10 us from
``en`` rising, and it draws a few nanoamps while ``en`` is low, so you can power it
down between measurements instead of keeping it running.

Every figure in this datasheet is marked with its source. Today all of them come
from the schematic (transistors with junction areas and estimated wire loads). The
core is not drawn yet, so there are no figures from an extracted layout, and the
behavioural model does not exist yet, so there are no figures from the model.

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

Source: schematic. Run: ``make record``, which runs ``signoff run
signoff/felrefwake.toml`` as ``make check`` does and writes ``doc/runs/signoff.txt``. The power-down
current is taken at 125 C at every corner.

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
     - 1.1964
     - 1.1965
   * - Wake-up to 0.1 %, worst of 20 us and 2 us of sleep (us)
     - at most 10
     - 2.64
     - 4.25
     - 2.35
   * - Box drift, -40 to 125 C (ppm/C)
     - at most 60
     - 24.5
     - 24.1
     - 25.3
   * - Supply rejection at 100 Hz (dB)
     - at least 50
     - 63.5
     - 62.3
     - 61.2
   * - Supply rejection at 100 kHz (dB)
     - stretch goal 35
     - 13.3
     - 11.0
     - 15.7
   * - Power-down current at 125 C (nA)
     - at most 200
     - 3.10
     - 3.06
     - 3.50
   * - Enabled current less the 60 uA load current (uA)
     - at most 80 at tt
     - 52.8
     -
     -
   * - Error amplifier loop phase margin (deg)
     - at least 45
     - 68.0
     - 71.7
     - 62.5
   * - Buffer phase margin (deg)
     - at least 45
     - 68.3
     - 72.2
     - 62.2

Output mismatch, before trim, at tt and 27 C (source: schematic):

.. list-table::
   :header-rows: 1

   * - Run
     - Samples
     - Sigma (mV)
   * - ``make record``
     - 30
     - 5.17
   * - ``make mismatch300``, recorded in ``doc/runs/mismatch_300.txt``
     - 300
     - 4.80

The 95 % bound on the untrimmed output is 1.28 times the 30-sample sigma, 6.6 mV.

Wake-up
-------

Take ``en`` high and wait 10 us before you sample vref. The sequence is the same
every time because power-down clamps every high-impedance node. The bias starts in
about 0.5 us, the core start-up pulls the error amplifier's output stage on until
vtop passes about 0.8 V, and the loop then settles while the buffer follows.

.. image:: plots/wakeup.png

Source: schematic, ``make plots``. Note that vref overshoots during the first 2 us
(to about 1.47 V at fast), so the circuit it feeds must tolerate up to about 1.5 V
on vref until the loop has settled.

Temperature and supply
----------------------

.. image:: plots/drift.png

.. image:: plots/psrr.png

Source: schematic, ``make plots``. The output curvature peaks near 45 C. The
supply rejection is about 62 dB up to a few hundred hertz and falls by 20 dB a
decade above that, following the core loop's gain, which is why the 100 kHz stretch
goal is missed.

Power-down
----------

With en low every bias line is clamped, vtop and vref are pulled to vss, and the
start-up gate is held at vss. The power-down bench wakes the macro for 40 us, then
checks sleep after aborted wake-ups (en high for 0.3 to 2.0 us) and after a supply
ramp with en low. The worst case is 3.5 nA at fast and 125 C (source: schematic).

Corner crossings
----------------

Each bench was also run once outside CI at ff with low passives, 1.62 V and 125 C,
at ss with high passives, 1.62 V and 125 C, and with passives against transistors
(ss with low passives, ff with high passives). Every figure stayed inside its limit.
The record is ``doc/runs/crossings.txt`` (``make crossings``, source: schematic).
