Design review
=============

The plan was reviewed once before any design work, by readers who had no part in
it and worked from the requirements and the plan alone. A second reading of the
plan later added the layout case R2-1. The landed first cut was then read and
probed at the corners and crossings (R3-1 to R3-5), and the repaired design with
its drawn core was probed again (R4). Each row below gives the failing case, its
severity, the fix taken into the design, and the test or run that covers it.
"Not covered yet" means that the part which would cover it is still on the
pending list (``signoff/pending``). Figures quoted as covering a row come from
``doc/runs/signoff.txt`` (``make record``) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At ss, 1.62 V, -40 C a diode-connected pfet_01v8 load needs about 1.3 V, so
       the error amplifier's LVT pair and the buffer's pair sit in triode and vtop
       never reaches its value.
     - high
     - Folded-cascode first stage in fw_erramp and fw_buffer, with no PMOS diode
       load. Stage 1 reaches g2 over its whole range.
     - ``design/sizing.py`` window check at ss, 1.62 V, -40 C and 125 C; the
       wakeup, psrr and drift benches at the slow corner (psrr prints d1, d2,
       tail and g2).
   * - DR2
     - A stage 2 sized at the mirror's current density puts about 10 pF on g2,
       so the loop slows to 160 to 250 kHz and wake-up reaches about 10.7 us.
     - high
     - Stage 2 sized on its own at short L, C(g2) held at or below 0.5 pF and
       printed by the sizing script.
     - core_loop ``ugf_hz`` at every corner; wakeup at every corner.
   * - DR3
     - A second wake-up that fails (flat at 0 V, or stuck near the supply) passed,
       because each window settled against its own end.
     - high
     - Both windows settle against the first window's final value, vref_v is
       printed for each window, and wakeup_us is a failing value unless every
       window ends within 1.164 to 1.236 V and within 0.05 % of the others.
     - ``tests/test_settling.py``: a normal first window with a second one flat at
       0 V and at 1.58 V, both failing.
   * - DR4
     - An en pulse of 0.3 to 2 us leaves the start-up inverter's output high in
       sleep, and its pull-down fights the g2 clamp for up to 1 ms.
     - high
     - The start-up gate is clamped to vss by enb, and the g2 pull-down is in
       series with an NMOS gated by en.
     - sleep bench (aborted wake-ups and a supply ramp with en low) at every
       corner, held at 125 C.
   * - DR5
     - A sleep bench that holds en low from the start cannot see a state left by
       an on-period.
     - medium
     - The sleep bench wakes, runs 40 us, sleeps 50 us, then repeats the aborted
       wake-ups.
     - sleep bench. The plan's fault (the gate clamp alone left out) cannot fail
       sleep_current, because the en-gated series NMOS still blocks the fight
       (2.98 nA at tt). The planted fault ``bias_sense_clamp_on_vdd`` ties the
       bias start-up's sense clamp to the wrong rail, so a static path opens in
       power-down, and fails sleep_current at every corner (4.79 / 2.49 / 8.28 uA
       at tt / slow / fast, 125 C).
   * - DR6
     - No block bench measured bias start-up or start-up release, so the model
       would either read the wakeup bench or miss by about 40 %.
     - medium
     - bias_start and core_start block benches feed the model, which never reads
       the wakeup bench's figures.
     - The model bench, which simulates bias_start, core_start, both loop
       benches and the macro at each corner (model_wakeup row, 3.6 / 7.2 / 11.9 %
       at tt / slow / fast). ``make model_bias_halved``
       (``doc/runs/model_bias_halved.txt``) halves the bias current in a copy:
       the transistors slow from 3.96 to 6.08 us and the model from 3.82 to
       5.80 us at tt.
   * - DR7
     - A bias start-up that never lets go still meets ibias and the vbg window on
       the ramps.
     - medium
     - The ramp benches print the start-up's own current and print ibias as a
       failing value above 1 % of the branch current.
     - ramp_fast and ramp_slow; the planted fault ``bias_release_tied_off`` fails
       bias_start_fast.
   * - DR8
     - The mismatch budget left out the sense taps, so a 30-sample sigma could
       exceed 8 mV on up to 8 % of seeds.
     - medium
     - Tap segments of 2 by 2 units, taps in the budget (printed by the sizing
       script), and a 300-sample make target.
     - mismatch row (30 samples at tt, 4.75 mV); ``make mismatch300`` (5.35 mV,
       ``doc/runs/mismatch_300.txt``); the sizing script's budget (5.18 mV).
   * - DR9
     - The planted faults could not fail their rows.
     - medium
     - PNP group of 7 aimed at vref_typ; missing start-up gate clamp aimed at
       sleep_current.
     - The planted fault ``pnp_group_of_seven`` fails vref_typ (1.165 V at tt).
       The drawn core follows the netlist's PNP roles, so the fault reaches the
       extracted core too. The start-up fault is the sense clamp on the wrong rail
       (see DR4), planted twice: ``bias_sense_clamp_on_vdd`` fails sleep_current,
       and ``bias_sense_clamp_on_vdd_in_model`` fails the own row model_duty_1khz,
       because the model takes its power-down current from the macro (model
       current at 1 kHz 0.93 uA healthy, 5.61 uA with the slip, at tt).
   * - DR10
     - A divider set from a hand-calculated vtop gave 1.2086 V at typical.
     - low
     - The divider ratio is set from the simulated vtop.
     - vref_typ at tt; the sizing script prints the predicted vtop and ratio.
   * - DR11
     - At R2/R1 = 10 the core gives vbg over the vref_typ limit and 46 to
       48 ppm/C of curvature drift.
     - high
     - Ratio and divider set from a simulation of the core with the kit models.
     - drift at every corner; vref_typ at tt.
   * - DR12
     - The LVT pair's gate capacitance on the sense taps puts a pole near 1 MHz
       and leaves 40 to 44 deg of phase margin.
     - high
     - Non-dominant poles kept three times above the loop UGF by first-stage
       current and tap impedance.
     - core_loop ``phase_margin_deg`` and ``ugf_hz`` at every corner.
   * - DR13
     - A loop cut at one sense tap, or a probe at the vref pin, measures no real
       loop gain.
     - medium
     - Core loop cut at vtop between stage 2 (with Cc) and fw_core with
       fw_startup. Buffer loop cut between out and inm. Both benches wire the
       leaf cells.
     - core_loop and buffer_loop decks.
   * - DR14
     - At reltol 1e-3 vbg moved by 1.2 mV between neighbouring temperatures, a
       1.1 to 1.3 V guard passed a crushed loop, and the buffer's output PMOS
       gate must reach 0.37 V at slow.
     - medium
     - reltol=1e-4 in the configuration, a regulation guard (sense nodes within
       1 mV, vref within 1.164 to 1.236 V) in every bench that rests on an
       operating point, and a wide-swing cascode mirror in the buffer.
     - drift at every corner; buffer_loop at slow; the planted fault
       ``pair_drains_swapped`` latches the loop (vref 1.75 V) and must fail
       psrr_100hz through the guard. The drift bench also compares its sweep with
       a transient start.
   * - R2-1
     - An off-centre core (Q1 swapped with a neighbouring Q2) stays DRC and LVS
       clean and moves no simulated figure, because the kit models have no
       process gradient, so nothing in sign-off would hold the common centroid.
     - high
     - A command bench in the fw_core configuration measures the generated GDS,
       with a row limiting each matched set's centroid offset, and the planted
       layout fault is aimed at that row.
     - Row ``centroid_offset`` of ``signoff/fw_core.toml`` (at most 1 um,
       0.12 um on the drawn core, leg A against leg B). The planted fault
       ``q1_swapped_with_q2`` moves Q1 one pitch and fails it (7.245 um).
       ``tests/test_centroid.py`` checks the measurement on symmetric and
       offset arrays and on broken inputs.
   * - R3-1
     - The error amplifier's folded sources carried 2.9 uA a side against a
       3.9 uA tail, so a steered pair pulled its drain to the tail and went into
       triode at every start, and the start-up let go while pbias and ncas still
       slewed from the rails. vref peaked at 1.476 V at fast and 1.535 V at ff,
       1.62 V, 125 C, vtop was driven to -0.21 V at slow, and on the 1 us supply
       ramp the start-up engaged again at 3.2 us (fast).
     - high
     - Five source units a side (1.2 times the tail at tt, 1.14 at slow, since
       six units put the sources into triode at fast), pbias fed from a 4 uA
       diode leg so that it slews as fast as before, short NMOS cascodes so that
       ncas is up before the release, and a keeper (xmkg) that holds g2 at vdd
       while d2 is low, so neither the start-up nor a supply ramp can raise vtop
       before the first stage is alive. The buffer's sources carry 1.32 times
       its tail. The repair costs 0.6 to 1.3 us of wake-up and 8.8 uA at tt.
     - Own row ``vref_peak`` (at most 1.236 V) at every corner, 1.210 V at worst
       (fast); the crossings in ``doc/runs/crossings.txt``; rows wakeup,
       core_start_fast and core_start_slow. Still seen: on the 1 us ramp at slow
       the start-up engages and releases four times before vbg first enters its
       window at 5.1 us, and vtop dips to -0.165 V through Cc at slow, below
       junction turn-on.
   * - R3-2
     - The ramp benches judged the last sample, so a restart or an oscillation
       passed, and ibias was a voltage over the typical 56.57 kOhm, 9 to 17 %
       off at the resistor corners.
     - medium
     - Both ramp benches take the mean of the last 2 us with a ripple limit (1 %
       of ibias, 1 mV of vbg), the minimum and maximum of vbg from its first
       entry into the window once the supply is up, and the true current from a
       kit resistor replica driven with the same voltage. The benches integrate
       with gear, because trapezoidal integration rang from step to step in the
       bias loop at -40 C (3.3 % of ibias).
     - Rows bias_start_fast, bias_start_slow, core_start_fast and
       core_start_slow at every corner. With the new judging the first cut
       failed core_start_fast at every corner (vbg fell to 0.63 V after entry at
       fast).
   * - R3-3
     - d1, d2, tail, y1 and y2 of the error amplifier, fold_a, fold_b, tail,
       sink_a and sink_b of the buffer, and s1, sn and pullup floated in
       power-down (0.001 to 0.80 V by corner).
     - medium
     - Every one is clamped to its rail by enb or en. The LVT pair's drains and
       tail go to vss with its gates, so the pair sees no VDS.
     - Own rows ``long_sleep_shift`` and ``long_sleep_vref``: a wake-up after
       1 ms of sleep against one from the settled power-down operating point, at
       -40 C and 125 C at every corner, differ by at most 0.9 ns and 15 nV. Row
       sleep_current.
   * - R3-4
     - Headroom at slow was 52 mV over VDsat on the buffer's XM3 and XM4 and
       74 mV on xmp1, xmp2 and xmnp.
     - low
     - Checked again after the repairs. At slow the folded sources have 62 mV,
       xmnp 89 mV and XM3/XM4 66 mV over VDsat, at ss, 125 C 114, 76 and 100 mV.
       XM9 and XM10 were widened to W 6 after the larger buffer sources left
       XM9 with 12 mV at fast.
     - ``design/sizing.py`` window check at ss, -40 C and 125 C (schematic); the
       crossings on the extracted core in ``doc/runs/crossings.txt``.
   * - R3-5
     - On a clean clone with an empty HOME, ``make wakeup`` spent 3 minutes on
       the gm/ID tables and then failed, because build/plots did not exist. CI
       never ran it.
     - medium
     - ``make wakeup`` builds only the drawn core, runs the one bench and makes
       its folder. It takes about 4 s.
     - ``.ci/run`` runs ``make wakeup`` before the test command, on a clean
       clone with an empty HOME.
   * - R4-1
     - While enabled, a supply dip from 1.8 V to 1.62 V and back with 1 us
       edges takes vref out of its 1.164 to 1.236 V window for 1.8 us at tt
       (1.140 to 1.256 V) and 2.1 us at ss, -40 C. With 10 ns edges vref swings
       from 0.98 to 1.49 V. g2 follows only part of the step, so xmp5 moves vtop.
     - medium
     - None in this design. The error follows the same path as the missed
       stretch row psrr_100khz, which is set by the core loop's gain at
       100 kHz (UGF 330 to 560 kHz). A MIM capacitor of 0.13 to 0.5 pF from vdd
       to g2 left psrr_100khz at 13.9 dB at tt, so the supply must be held
       within the settling band during a conversion, as the datasheet states.
       Compensation returned to vdd reached 40 dB in a copy but slowed the
       wake-up to 7.5 us at slow and was not kept (Design failures, Supply
       rejection at 100 kHz).
     - Not covered by a row. The psrr_100khz stretch row prints the same
       weakness at every corner.
   * - R4-2
     - en driven at 1.62 V from a 1.98 V supply moves vref by -0.67 mV at fast
       and -0.91 mV at ff with high passives, because the en-gated PMOS clamps
       (xmcg, xmcp, xclp, xclsp and the buffer's) see 0.36 V of VSG and leak 1.3
       to 7.6 nA into g2 and the bias nodes.
     - low
     - None. en is specified as a CMOS level from vdd. The datasheet gives the
       shift for a lower drive level.
     - Not covered by a row.
   * - R4-3
     - With the repaired sizes some margins over VDsat are below the 74 mV that
       R3-4 called low: xmnp has 28 mV and the buffer's XMB1 22 mV at ff,
       1.62 V, 125 C, and 40 and 52 mV at ss with low passives, -40 C. The
       folded sources' ratio to the tail is 1.17 at slow, against the plan's
       1.3.
     - low
     - None yet. No row moves (core loop gain 70 to 75 dB at 100 Hz, every phase
       margin 57 deg or more at the crossings). Both devices feed cascode and
       bias legs, not the signal path.
     - The crossings in ``doc/runs/crossings.txt`` hold every binding row.
