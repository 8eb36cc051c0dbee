Design review
=============

The plan was reviewed once before any design work, by readers who had no part in
it and worked from the requirements and the plan alone. A second reading of the
plan later added the layout case R2-1. The landed first cut was then read and
probed at the corners and crossings (R3-1 to R3-5), and the repaired design with
its drawn core was probed again (R4). The design with its drawn core and model,
and the plan for the trim, were read once more (R5). Both amplifiers were
then compensated indirectly for supply steps (R5-13, R5-17, R5-18, R6-5 and R8-5),
and the wake-up, the start-up's release and the enable input were reworked (R5-1,
R5-11, R5-14 to R5-16, R5-20 and R6-6). Each row below gives the failing case, its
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
     - Both amplifiers are now compensated indirectly, so g2 and the buffer's
       gate2 follow the supply (see R5-13). Before that, a MIM capacitor of 0.13
       to 0.5 pF from vdd to g2 left psrr_100khz at 13.9 dB at tt, and
       compensation returned to vdd reached 40 dB in a copy but slowed the
       wake-up to 7.5 us at slow (Design failures, Supply rejection at 100 kHz).
     - Own rows supply_step_excursion and supply_step_recovery (a 100 mV step in
       10 ns) and psrr_100khz at every corner. The 180 mV dip with 1 us edges
       itself has not been run again.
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
   * - R5-1
     - At fs, 1.98 V, 125 C the start-up lets go at vtop = 1.053 V (85.5 % of its
       final value), above the plan's 0.7 to 1.0 V, so the model bench's loop-
       slew window does not exist there and the bench exits 1.
     - medium
     - The start-up pulls g2 through a diode-connected replica of xmp5, so the
       output device sources a bounded current while vtop ramps, and its sense is
       two W 0.7, L 17 devices. The core_start bench no longer needs a release
       below 85 %, and the model bench accepts a release anywhere above 0 V,
       past vtop's final value too.
     - core_start at tt / slow / fast (``make record``) and at the four
       crossings and sf and fs (``make crossings``): vtop at the release is 0.84 / 0.77 / 0.89 V at tt / slow /
       fast (printed by the model bench of ``make record``) and 0.81 to 0.96 V at
       the crossings and at sf and fs, where the model bench runs to its end.
   * - R5-2
     - Wiring resistance sat in the low-value arms of the first drawing (R1 and
       each tap are 21.2 kOhm). Against ideal wiring vbg moved by -1.05 /
       -1.73 / -2.93 mV at -40 / 27 / 125 C, about -9.5 ppm/K. R1's middle node
       ran an 81 um track (0.22 % of R1), and the qb and qa paths added -1.79 and
       +0.96 mV. Capacitance-only extraction cannot see it.
     - high
     - The arms that set the output sit at the centre of the row. R1's two units
       lie either side of the centre unit with a 1.4 um met2 bridge between
       them (an odd row cannot centre two adjacent units), qa and qb drop on met3
       with via arrays, every head has three mcon columns, and the tracks are
       1.6 um wide. The drawn wiring of each arm is summed from the GDS. Partner
       arms now differ by at most 0.0067 % (tap A against tap B), against
       0.065 % for the taps and 0.53 % for the divider in the first drawing.
       Each arm still carries 0.038 to 0.060 % of its own resistance in wiring,
       mostly each unit's head contacts, which are the same in every unit and
       cancel between partners. The plan's 0.01 % for each arm alone is not
       met, and no row holds it.
     - fw_core row wiring_mismatch (at most 0.01 %), from
       ``layout/centroid.py`` on the GDS; its log in
       ``doc/runs/signoff_fw_core.txt`` lists every arm.
   * - R5-3
     - Leg B always lay one slot further out than leg A, a 0.17 um centroid
       offset and 117 um2 of second-moment difference, so a bow in the sheet
       resistance moved R2a against R2b.
     - medium
     - Legs A and B mirror each other about the row centre, in ABBA order, so
       both have the same centroid and the same spread (2389.2 um2 each).
     - ``second_moment_um2`` printed by the centroid measurement (0 against
       123.3 um2 on the first drawing), and tests on a symmetric and an offset
       drawing.
   * - R5-4
     - The pair's buses lay tail, d1, d2 from the column edge, so the tail
       coupled 25.7 fF into d1 and 10.1 fF into d2 and turned tail disturbances
       into a differential signal.
     - medium
     - The buses lie d1, tail, d2, with equal neighbours, and join along the
       bottom of the pair.
     - The extracted couplings printed by the centroid measurement: tail to d1
       29.78 fF, tail to d2 29.54 fF.
   * - R5-5
     - met3 covered 1.36 um2 of emitter on three Q2 units and two dummies, 0.76
       um2 on Q1 and one Q2 and none on the other four Q2, and the qb track ran
       77 um beside vtop (6.67 fF against 0.10 fF for qa).
     - low
     - Every Q1 and Q2 emitter carries the same li, met1, met2 and met3 (11.56,
       9.30, 7.71 and 7.71 um2). The PNP array sits between the pair's two
       columns, and qa and qb drop in the gaps between PNP columns, over the
       base and collector rings but never over an emitter. No other net crosses
       the array. qa and qb now see 0.94 and 0.55 fF from vtop.
     - ``emitter_cover_um2`` (worst difference between Q1 and Q2 units, 0) and
       the extracted couplings, printed by the centroid measurement.
   * - R5-6
     - The centroid measurement lumped each leg with its tap and took R1 against
       both legs together, so it saw neither R5-2 nor R5-3 and its 0.12 um read
       better than the array was.
     - medium
     - It reports R2a against R2b, tap A against tap B, R1 against each leg,
       divider upper against lower, Q1 against Q2 and pair A against B, each with
       its centroid offset and spread, and sums the wiring of each arm.
     - ``tests/test_centroid.py``: a symmetric and an offset drawing for each
       figure, and garbled and missing inputs that must fail.
   * - R5-7
     - A 5 pF filter behind a closed bypass would sit on the 175 kOhm tap and
       the tree's switches, and the wake-up would reach 14.9 / 19.4 / 11.8 us.
     - high
     - The filter is not built.
     - None needed.
   * - R5-8
     - When the filter's bypass opened, vfilt would keep its noise sample, which
       decays only with the filter's own time constant.
     - high
     - As R5-7. The noise is stated in the datasheet.
     - None needed.
   * - R5-9
     - A PMOS-only tree cannot pull its nodes below abs(VT) in power-down, so
       vsel floats at 0.56 to 0.73 V and the wake-up after 1 ms of sleep moves by
       -0.26 to -0.72 us.
     - medium
     - enb clamps vsel and every internal node of the tree to vss through
       nfet_01v8 W 0.42, L 4. Their off leakage moves vsel by at most 19 uV
       along the selected path at ff, 1.98 V, 125 C (``make sizing``).
     - long_sleep_shift and long_sleep_vref at -40 and 125 C at every corner,
       with the trim in place.
   * - R5-10
     - Dividing by the 1.10 mV unloaded step puts code 32 at 1.2011 V and leaves
       5.5 % of samples more than half a step off, by up to 1.04 mV.
     - medium
     - The trim bench takes the step measured on the part from codes 0 and 63
       (1.071 mV at tt) and then tries the neighbouring code toward 1.2 V,
       keeping the closer of the two.
     - The locked row trimmed_vref, 30 samples at tt.
   * - R5-11
     - Over 20 mismatch samples the wake-up reaches 6.04 us at slow, most of it
       in charging pbias and, after the release, the tail node.
     - low
     - A latched pbias boost in fw_erramp and the replica pull of R5-1. A tail
       charge at release was tried and made the wake-up slower, because after
       the release the pair's gates settle through the sense taps while the tail
       follows them (Design failures). The 4.0 us target at slow is not met.
     - The wakeup row at every corner, 2.45 / 4.12 / 2.22 us at tt / slow / fast (``make record``), and the
       20-sample runs at slow, fast and ff, 1.62 V, 125 C (``make
       wakeup_mismatch``, ``doc/runs/wakeup_mismatch.txt``): 3.86 to 4.73 us at slow, 2.11 to 2.35 us at fast and
       2.68 to 2.94 us at ff, 1.62 V, 125 C, against 6.04 us at slow before. The
       target stays on the pending list (wakeup_slow_target).
   * - R5-12
     - The output noise is flat at 0.72 uV/rtHz to 700 kHz, 726 uV rms from 10 Hz
       to 1 MHz at tt, so a single sample of vref lies outside the 0.1 % band
       about one time in ten although the noiseless wake-up settles.
     - medium
     - Stated in the datasheet with its share by block. No filter in this
       design.
     - The noise bench with its share by block (``make noise``,
       ``doc/runs/noise.txt``).
   * - R5-13
     - A 100 mV supply step in 10 ns moves vref by -133 to -147 and +159 to +166
       mV and keeps it out of its 0.1 % band for 1.0 to 1.3 us, because g2 is
       held to vtop through Cc.
     - high
     - Cc returns from vtop through Rz into y1, so g2 is free to follow vdd. A
       1 pF MIM from g2 to vdd damps the inner loop through Cc, Rz and xmn3. Two
       0.25 pF MIMs from vdd into y1 and y2 draw back through the NMOS cascodes the
       charge that the pair's drains push into g2 and x2 when d1 and d2 follow the
       supply, and 1 pF from the bias mirror's gate to vdd keeps the bias currents
       from dipping. The buffer takes the same remedy (R8-5). Every variant tried
       is in Design failures.
     - Own rows supply_step_excursion (at most 20 mV) and supply_step_recovery
       (at most 1 us) at every corner on the supply-step bench, which steps vdd
       100 mV in 10 ns and back: 8.2 / 6.8 / 9.7 mV and 0.95 / 0.98 / 0.85 us at
       tt / slow / fast (``make record``), against 83.0 / 87.8 / 78.6 mV and
       1.04 / 1.61 / 1.27 us on the Miller design with the same bench. vtop moves
       14.9 / 14.7 / 15.5 mV, against 222 / 213 / 227 mV before
       (``doc/runs/compensation.txt``). At the crossings and at sf and fs the rows
       give at most 11.7 mV and 0.98 us (``doc/runs/crossings.txt``).
   * - R5-14
     - A 5 to 10 ns low glitch on en while running drops vref to 0.19 to 0.66 V,
       and the re-wake overshoots to 1.2436 V on one of five mismatch samples at
       fast.
     - medium
     - A filter in fw_bias: an RC delay on the falling edge of en
       with a Schmitt trigger, so a low shorter than about 50 ns (fast) to 100
       ns (slow) is ignored, and a timer that holds every power-down for at
       least 0.26 to 0.81 us so the loops never come back half clamped. The
       filtered enable drives every cell's clamps.
     - Own row en_glitch_peak on the en_glitch bench at every corner: 1.2025 / 1.1973 /
       1.2158 V at tt / slow / fast (``make record``).
   * - R5-15
     - On a 100 us supply ramp at ff, 125 C vref reaches 1.2509 V while vdd
       passes 1.29 to 1.31 V, below the supply range.
     - low
     - The start-up's rework (R5-1) keeps vref at or below 1.2129 V on
       the 1 ms ramp at slow and fast and at six of the eight crossings; at tt,
       at sf, 1.8 V, 27 C and at ss with low passives, -40 C it still passes 1.236
       V while vdd is 1.31 to 1.35 V, below the supply range. The datasheet
       states it (Supply ramps and output shorts).
     - Both ramp benches print the peak of vref and the supply at
       that moment: 1.2366 / 1.1998 / 1.1967 V on the 1 ms ramp at tt / slow /
       fast (``make record``), at most 1.2594 V at the crossings (``make
       crossings``); on the 1 us ramp at most 1.2042 V everywhere. A 100 us
       ramp is not run; the two benches bracket it.
   * - R5-16
     - Released after a short to vdd through 1 kOhm, vref undershoots to 0.45 V
       at slow and is back in band after 0.43 to 0.52 us.
     - low
     - Stated in the datasheet (Supply ramps and output shorts).
     - The output-short bench (``make short``, ``doc/runs/short.txt``): after a short
       to vdd through 1 kOhm vref undershoots to 0.54 V at worst (slow) and is back
       in band after 0.62 to 0.76 us; after a short to vss it overshoots to 1.94 V
       at worst (fast) and is back after 0.55 to 0.71 us.
   * - R5-17
     - Indirect compensation with Cc into d1 leaves the 100 kHz rejection at 14.2
       dB, because d1 follows vdd through pcas.
     - high
     - Cc into y1, with the supply feedforward of R5-13.
     - Stretch row psrr_100khz at every corner: 43.1 / 41.1 / 48.0 dB at tt /
       slow / fast (``make record``), against 13.7 / 11.5 / 16.1 dB on the
       Miller design (``doc/runs/compensation.txt``). At the crossings and at sf
       and fs it gives 35.5 to 47.6 dB, but 33.4 dB at ff, 1.62 V, 125 C
       (``doc/runs/crossings.txt``), short of the stretch goal there.
   * - R5-18
     - Without a series resistor the zero over the sense-tap pole is lost: 43.2
       to 44.4 deg at tt and 36.7 deg at fast.
     - high
     - The 151 kOhm Rz stays in series with Cc into y1 and keeps the zero near
       1 MHz. Above the zero the Cc path is a resistor, so the inner loop rang at
       about 12 MHz until the 1 pF from g2 to vdd damped it. Both loop benches now
       force the margin to 0 where the gain climbs back through 0 dB above the
       crossover.
     - Row core_loop_pm at every corner, 61.4 / 67.1 / 54.4 deg (``make
       record``), and at the crossings and at sf and fs, at least 53.4 deg at fs,
       1.98 V, 125 C
       (``doc/runs/crossings.txt``).
   * - R5-19
     - A native NMOS follower as stage 2 needs g2 above what d1 reaches at slow
       and conducts milliamps in power-down.
     - high
     - Dropped from the plan. Indirect compensation was taken instead.
     - None needed.
   * - R5-20
     - A start-up pull three times stronger drives vtop to 1.438 V at ff, 1.62 V,
       125 C, unseen by the vref peak because the buffer is not up; at fast the
       vref peak rises from 1.2101 to 1.2187 V.
     - medium
     - The stronger pull goes through the replica of R5-1, so g2 stops where xmp5
       sources a bounded multiple of it, and an interlock holds the pull off until
       d2 is up, in place of a keeper sized to outpull it (a fast supply ramp had
       pulled g2 past the keeper). Own row vtop_peak.
     - Own row vtop_peak (at most 1.272 V) at every corner: 1.2433 / 1.2316 / 1.2424 V at tt / slow / fast (``make
       record``). The 20-sample runs (``doc/runs/wakeup_mismatch.txt``): at most 1.2426 V at slow, 1.2530 V at fast and 1.2586 V
       at ff, 1.62 V, 125 C.
       At the crossings at most 1.2491 V, except 1.3585 V at fs, 1.98 V, 125 C
       with low passives, which stays on the pending list (``make crossings``).
   * - R5-21
     - Compensation returned to vdd puts 16 pF on g2, which the start-up slews by
       a volt in about 6.8 us.
     - medium
     - Dropped from the plan. Indirect compensation keeps Cc off g2, which
       carries 1.25 pF (1 pF of MIM and xmp5's gate) and, with the reworked
       start-up, wakes in 2.45 / 4.12 / 2.22 us at tt / slow / fast.
     - None needed.
   * - R6-5
     - After the trim, a 100 mV, 10 ns supply step moved vref by 78 to 88 mV and
       kept it out of band for 1.0 to 1.42 us, and an en glitch still re-woke the
       macro to 1.2382 V.
     - high
     - The supply step as R5-13 and R8-5. The en glitch as R5-14.
     - Supply step: own rows supply_step_excursion and supply_step_recovery (see
       R5-13). En glitch: own row en_glitch_peak (see R5-14).
   * - R6-6
     - The model's wake-up against the transistors was 13.0 % at ss, 1.62 V,
       125 C, 11.5 % at sf and 5.9 % at fs, both 1.8 V, 27 C, and at fs, 1.98 V,
       125 C its bench exited 1 (R5-1).
     - medium
     - As R5-1. After the rework of the start-up the integrator with the core
       loop's crossover made the model 26.8 % fast at slow, because the time after
       the release is spent in the sense taps, a second pull and the trim tree,
       which no loop figure gives. The model's core now settles after the release
       with one time constant that makes its tap reach the 0.1 % band when the
       core_start bench's tap does (Behavioural model in the datasheet).
     - Row model_wakeup, 0.66 / 0.81 / 0.48 % at tt / slow / fast (``make record``), and the
       model bench at the four crossings and sf and fs, 0.15 to 4.95 % (``make
       crossings``). With the bias current halved the transistors take 4.69 us
       and the model 4.63 us at tt (``make
       model_bias_halved``).
   * - R8-5
     - The supply step's peak at vref (78 / 83 / 74 mV) was mostly the buffer's
       own, because its PMOS output stage's gate was held to vref through Cc: 20
       ns after the edge vref was -74.8 mV while vsel was -8.6 mV.
     - high
     - Cc returns from out through a 1.4 kOhm resistor into sink_a, the source
       of the cascode XM8. A longer resistor made the inner loop through XM8 and
       XM11 oscillate near 14 MHz (9.4 kOhm did at every corner). 0.98 pF from
       gate2 to vdd damps that loop, and 0.81 pF from ncas to vss holds the
       cascode bias that the output follows at high frequency.
     - The supply-step bench prints the buffer alone, fed from an ideal 1.2 V
       source, beside the macro: 4.4 / 4.5 / 4.2 mV at tt / slow / fast (``make
       record``), against 80.9 / 86.6 / 75.7 mV on the Miller design
       (``doc/runs/compensation.txt``). Row buffer_loop_pm, 67.6 / 72.1 / 61.9
       deg, and at least 61.4 deg at the crossings and at sf and fs, at ff,
       1.62 V, 125 C
       (``doc/runs/crossings.txt``).
