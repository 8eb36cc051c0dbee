Design failures
===============

Each entry is a failure met while the design was made, with its cause and the fix
that is now in the netlist or the layout.

Bias generator (fw_bias)
------------------------

Start-up never let go
  The first weak pull-up of the start-up sense had its gate on enb and outpulled
  the sense device, so the sense node stayed at 0.53 V and the start-up still
  carried 28 nA (2.8 % of the branch current) at tt. The pull-up is now gated from
  ngate behind an en switch at L 15, carries 0.07 uA while the loop runs, and
  releases at every corner.

ib_su three times too high
  A pfet_01v8 of W 0.42, L 2 gave 0.38 uA where 0.1 uA was meant, because of the
  narrow-width effect that the gm/ID tables (taken at W 5) do not show. The device
  was resized by simulation.

ib_su swing disturbed the bias
  When the core start-up released, the 1.6 V fall of ib_su coupled into pgate and
  moved every bias current by 2.2 to 2.8 %, so the branch current left its 1 %
  band again 1.2 to 2.7 us after en. A smaller device, a cascode and 0.3 to 0.8 pF
  on pgate did not help. ib_su now comes from a mirror of its own (0.2 uA more
  current), and the excursion is at most 0.64 %.

En glitches re-woke the macro
  Without a filter, low pulses on en of 5 ns to 1 us while running took vref to
  1.2868 / 1.5498 / 1.2805 V at tt / slow / fast. An RC delay on the falling
  edge with a Schmitt trigger met the row for the four pulses of the bench
  (1.2026 / 1.1973 / 1.2142 V), but a pulse just longer than the delay left enf
  low for a few to about 100 ns, and the loops came back half clamped: vref
  reached 1.375 V at tt (70 ns pulse) and 1.564 V at slow (100 ns pulse), and vtop
  up to 1.886 V, because the buffer drove vref up while vsel was 0.87 V and the
  start-up pulled g2 while the first stage had no bias. The filter now also holds
  every power-down for a minimum time (0.43 / 0.81 / 0.26 us).

Minimum power-down as a latch
  A latch that held the power-down until enb had been low long enough behaved
  well on the pulses (1.2030 / 1.2004 / 1.2130 V) but is bistable in dc: gmin and
  source stepping failed at 15 of 34 temperature points of the drift bench, vref
  jumped by up to 44 mV between points, and at slow, code 63, the macro was
  powered down at some temperatures, so the drift row read its fail value. A
  timer capacitor recharged through two PMOS of L 15 replaced it, with a keeper
  without which dynamic gmin stepping failed at 33 of 34 drift points. A delay
  chain of L 1 alone left the timer part-charged (0.40 to 0.90 V), so the minimum
  power-down shrank to 12 to 43 ns; the chain now has L 4 stages. Timer PMOS of L
  20 have no valid model at ss (Pclm negative).

  The figures in these two notes come from signoff sim runs of the en_glitch and
  drift benches on changed netlists, and from copies of the en_glitch deck with
  other pulse widths run in ngspice outside signoff.

Bandgap loop (fw_core, fw_erramp, fw_startup)
---------------------------------------------

pbias too slow after power-down
  Source units of W 6, L 12 put about 4 pF on pbias, which took 2.5 us to slew
  back from vdd, so g2 stayed low and vtop sat at vdd for 6 us. The sources are
  now smaller units, and 2 uA flows into two diode units.

vtop ran to vdd after start-up
  The g2 pull-down (about 12 uA) outpulled the amplifier's first stage (about
  3 uA) and released late. An en-gated long device in series now limits the
  pull-down to about 3 uA at tt.

Start-up released too late
  A stack of four W 1, L 20 sense devices was slow on 0.1 uA because of its channel
  charge, so the start-up let go only near vtop = 1.2 V. Two W 0.5, L 17 devices
  release at 0.80 to 0.85 V at every corner and crossing.

Operating point failed at ss, -40 C
  An nfet_01v8 of W 0.42, L 20 whose drain can float has no working model at ss
  ("Pclm is not positive", hidden only by ng_nomodcheck), and every slow run of the
  whole macro returned nan. The device is now W 0.5.

Offset too high
  The first amplifier had 0.59 mV of input offset sigma, so vbg sigma was 7.9 mV.
  The pair went from 600 to 1200 um2 a side, and the PMOS sources and NMOS mirror
  were enlarged (0.33 mV input-referred in the sizing budget).

Phase margin lost to the larger pair
  The larger pair lowered the sense-tap pole, and the margin fell to 51 deg at
  fast. Rz of 151 kOhm with a retuned Cc restored 62 deg or more.

g2 step at release
  When the start-up lets go, the ramp current through Rz stops and g2 jumps by
  I times Rz. Rz is a compromise between phase margin and wake-up time.

Mirror degeneration reverted
  Degenerating the bottom mirror slowed start-up at ss, 1.62 V, 125 C to 4.6 us
  and let the temperature sweep at ss land on a false point with vbg 30 mV low and
  sa equal to sb. The degeneration was taken out.

Temperature sweep on a false point
  With the temperature sweep run after a transient, the sweep at -40 C landed on a
  point with vtop at vdd, g2 at 0 V and the Q2 group showing 1 uA of base current at
  0.37 V, which is not a physical state of the PNPs. An operating point at the same
  temperature and every transient find the regulated state. The drift bench now
  sweeps first and fails its figure unless the sweep agrees within 1 mV with vref
  after a transient start at the bench temperature, besides the sense-node and
  output guards.

Folded sources on the old diode leg
  Six source units a side on the 2 uA pbias leg made pbias slower, and vref
  peaked at 1.655 V at fast. pbias is now fed 4 uA into four diode units, which
  keeps the current per unit of gate area.

Three larger source units a side
  Three units at 2 uA each slewed fast, but at slow VSG reached 1.47 V, pcas fell
  to 55 mV, xmnp went into triode and the sources gave 1.1 uA instead of 2 uA.

Mirror offset at the higher current
  One W 6, L 12 mirror device a side at 3.8 uA gave 7.06 mV of output sigma. Four
  W 4, L 20 units a side give 5.24 mV.

Sources in triode at fast
  Six units a side (1.44 times the tail) with long cascodes left the sources at
  0.38 V of VSD against 0.41 V of VDsat at fast, and psrr_100hz fell to 48.7 to
  52 dB. Five units with W 32, L 2 cascodes and a shorter xrp give 58 to 75 dB.

vtop followed the supply ramp
  With the sources repaired, vtop still rose with the supply to 1.27 V through a
  floating g2 on the 1 us ramp and then fell to 0.41 to 0.57 V, because the
  mirror gate x2 (about 4 pF) charged last and xmp3 pulled g2 up. The keeper
  xmkg now holds g2 at vdd until d2 is up. Short NMOS cascodes alone had already
  cut the peak at fast from 1.476 to 1.226 V.

Keeper leakage
  The keeper at L 0.5 leaked 20 nA into g2 at fast, moved vref by 3 mV, and took
  the drift at fast to 37 ppm/C and psrr_100hz to 51.6 dB. At L 1 it leaks 3 to
  4 nA.

Start-up hysteresis
  A feedback device onto s1 let vbg enter its window earlier, after which the
  start-up engaged again. It was taken out.

Supply rejection at 100 kHz
  A MIM capacitor of 0.13 or 0.5 pF from vdd to g2, meant to make g2 follow the
  supply, left psrr_100khz at 13.9 dB at tt (and 11.7 dB at slow), cost 0.2 us of
  wake-up and 1 deg of phase margin, and was not kept. The Miller capacitor (1.24
  pF from g2 to vtop) keeps most of g2's capacitance off vdd, so a small capacitor
  to vdd barely moves xmp5's gate-source voltage, and the loop's gain at 100 kHz
  (about 13 dB) is all the rejection left.

  A third attempt, in a copy of the project, returned the compensation to vdd:
  16 pF of MIM from g2 through 20 kOhm to vdd in place of the Miller capacitor,
  xmp5 at 160/1 for a lower output conductance, a keeper three times wider, and a
  start-up that pulls g2 through a switched copy of xmp5 so that g2 stops at its
  working level. psrr_100khz reached 40.0 / 38.8 / 43.5 dB at tt / slow / fast with
  the other rows met, but the wake-up grew from 3.96 / 5.05 / 2.97 us to
  5.70 / 7.54 / 4.55 us, the peak of vref at slow rose to 1.224 V, and the
  capacitor takes about 8,000 um2. It changes the architecture, which needs its
  own review, and it spends the main figure on a stretch row, so it was not kept.

  The fourth attempt is the design as built: both amplifiers compensated
  indirectly through their NMOS cascodes, with the additions in the three notes
  below. psrr_100khz reaches 42.6 / 40.7 / 47.4 dB at tt / slow / fast (``make record``)
  with the wake-up at 3.41 / 5.41 / 2.90 us, so the stretch row is met there. At
  ff, 1.62 V, 125 C, a corner crossing outside sign-off, it reaches 33.6 dB
  (``doc/runs/crossings.txt``), which stays on the pending list.

Inner loop rang after indirect compensation
  With Cc and its 151 kOhm Rz moved from g2 into y1 and nothing else changed, the
  100 kHz rejection rose from 13.7 to 32.8 dB at tt with 64.7 deg of margin, but a
  100 mV supply step still moved vtop by 202 mV. Above the zero the Cc path is a
  resistor, so the inner loop from vtop through Rz, y1 and xmn3 to g2 and xmp5 is
  two integrators with little damping, and vtop rang at about 12 MHz. A MIM
  capacitor from g2 to vdd damps it and lets g2 follow the supply: 0.5 pF left
  vtop's excursion at 99 mV and 1 pF at 68 mV (tt). xmp5 at W 160, L 1 instead of
  the capacitor gave 102 mV, and 1 pF more on vtop 83 mV. The design keeps 1 pF.

Slow bump after a supply step
  With g2 following the supply, vtop still rose by about 15 mV some 0.35 us after
  the edge and came back in band only after 0.7 to 1.0 us. xmp5 at L 1 did not
  change it, so its output conductance was not the cause. pcas and pbias follow
  vdd, so d1 and d2 do too, and the charge of the pair's drain capacitance goes
  into g2 at once but into x2 only through the slow mirror (about 3.6 pF of
  gate). 2 pF from pcas to vss cut vtop's excursion to 27 mV but stretched its
  return to 1.04 us, and Cc of 1.8 pF with Rz scaled shrank the bump to 6 mV but
  slowed the wake-up at slow from 5.5 to 7.0 us. Neither was kept. A capacitor
  from vdd into y1 draws the same charge back out of g2 through xmn3, and one into
  y2 does the same on the mirror side. Swept together, 0.15 / 0.25 / 0.35 pF gave
  29 / 15 / 26 mV at vtop (tt), and unequal pairs were worse. 0.4 and 0.5 pF each
  rejected more at 250 kHz (-40.8 and -43.4 dB at vtop against -34.9 dB) but
  overshot by 30 to 63 mV within 100 ns of the edge. The design takes 0.25 pF
  each.

Bias currents dipped at a supply step
  The bias mirror's gate pgate carries about 0.43 pF of PMOS gate to vdd and about
  30 fF to vss, so a 100 mV step left the mirrors' source-gate voltage about
  7 mV off and dipped ib_amp by several percent. 1 pF from pgate to vdd brought
  the slow corner's return of vref from 1.08 to 0.98 us before the buffer was
  changed. It slows the bias current's settling to 1 % from 0.38 to 1.03 us at
  tt, while the wake-up as a whole shortens by about 0.1 us.

Start-up pull moved into y1
  Without a Miller capacitor on g2 nothing limits vtop's slew while the start-up
  pulls g2, and vtop overshoots during the wake-up before the buffer is up. With
  the error amplifier alone changed it peaked at 1.272 V at fast and 1.345 V at ff,
  1.98 V, 125 C with high passives, against 1.248 V before. Pulling y1 instead, so that the current returned by Cc opposes the pull,
  brought the second case to 1.234 V but raised fast to 1.318 V and slowed the
  wake-up to 3.96 / 6.52 / 3.23 us, so it was not kept. Without the capacitor on
  g2 vtop peaked at 1.433 / 1.414 / 1.256 V and with 0.5 pF at 1.368 / 1.335 /
  1.243 V (tt / slow / fast). The design as built, with the buffer changed too,
  peaks at 1.2407 / 1.2732 / 1.2641 V and at up to 1.3479 V at the crossings,
  against 1.2515 / 1.2409 / 1.2483 V and at most 1.2728 V before (vtop in the
  wakeup bench's record). vref never sees these peaks, because the buffer is not
  up yet. vtop's own peak is left to the start-up's rework.

  The variant figures in this note and the three before it come from copies of
  the project's loop, supply-step and wake-up decks run in ngspice outside
  signoff; the figures of the design as built come from signoff runs.

Model check refused with the bias current halved, since fixed
  ``make model_bias_halved`` halves the bias current in a copy to show that the
  model follows the transistors. On the indirectly compensated design the copy's
  core start-up lets go only once vtop has reached 1.2745 V at tt, past its final
  value, because nothing on g2 limits vtop's slew while the start-up pulls (see
  the note before). The model bench then refuses the run
  (``doc/runs/model_bias_halved.txt`` of that tree). With the reworked start-up
  the copy lets go at 0.84 V, the model bench accepts any release above 0 V, and
  the model's core settles with a time constant from the core_start bench: with
  the bias halved the transistors wake in 4.69 us and the model in 4.63 us at tt
  (``doc/runs/model_bias_halved.txt``).

pbias boost that never let go
  The first pbias boost tripped on a replica of two diode units (W 10, L 16)
  against a detector load of W 0.5, L 20, with no latch. At slow the load drew
  more than the replica could carry near pbias's level, the boost stopped and
  started again as pbias moved, and pbias settled 100 mV low in a relaxation
  oscillation, so the wake-up never settled. A shorter replica (W 5, L 4)
  against a load of L 40, with a latch so that the boost fires once each
  wake-up, took the wake-up from 5.41 to 4.40 / 2.70 / 2.41 us at slow / tt /
  fast. A replica of L 8 trips a little later and brought sf, 1.62 V, -40 C from
  4.75 to 4.14 us with the other corners unchanged; L 2, and W 10 or 20 at L 4,
  gained nothing.

vtop overshot after a stronger pull
  With the start-up pulling g2 straight down, xmp5 (W 80) ramps vtop at several
  volts a microsecond as soon as g2 passes its working level, faster than the
  sense can let go, because the indirect compensation leaves no capacitor from
  vtop to g2. A pull mirrored from a diode on ib_su, so that it would fade as
  vtop rose, drove vtop to 1.597 V. The start-up now pulls g2 through a
  diode-connected replica of xmp5 (W 24, three tenths of it), so that g2 stops at
  the level where xmp5 sources a bounded multiple of the pull. Replicas of W 8 and
  16 with the old L 20 limit were slow (4.60 and 4.88 us at slow); with a limit of
  L 6, W 4, 8 and 16 overshot to 1.561, 1.471 and 1.301 V (slow, slow, tt). W 24
  with L 6 held vtop to 1.261 V at tt, slow and fast.

Start-up engaged twice
  After the release at 0.8 to 1.0 V the pair's gates, charged through the sense
  taps, still lag vtop, so the amplifier cannot hold it. The current that Cc had
  carried while vtop rose moves back into xmn3 and g2 rises by 60 to 90 mV, vtop
  sags by up to 0.3 V, and the start-up engages again before the loop takes
  over. A sense of L 60 let go at 1.07 V at slow and engaged once (4.03 us), but
  that is outside the 0.7 to 1.0 V the start-up must keep at every corner. The
  second engagement remains at slow and tt, and costs about 0.3 us.

Tail charged from vtop
  A follower switched on with the start-up held the tail a threshold below vtop.
  The tail then sat above what the lagging pair gates needed, the pair stayed
  off longer, and the wake-up grew to 4.58 us at slow while vref peaked at
  1.330 V at fast. An ideal source holding the tail at 0.35 V while the start-up
  ran gave 4.89 us at slow. The slow part after the release is the pair's gates
  charging through the sense taps, not the tail, so no tail charge is in the
  design.

Release window over the corners
  With the replica pull the sense of two W 0.5, L 17 devices let go at 0.70 V at
  sf, 1.62 V, -40 C and 1.002 V at fs, 1.98 V, 125 C, low passives. W 1 narrowed
  the spread to 0.79 to 0.99 V but slowed slow to 4.15 us. The design takes W
  0.7 (0.77 to 0.98 V in the core_start bench at the corners and crossings).

vtop overshoot at fs, 1.98 V, 125 C
  At this crossing (low passives) vtop rises on after the release from about
  0.96 V to 1.359 V, while g2 stays within 40 mV of its final level: the pair's
  gates still lag, so the amplifier does not move g2, and with xmp5 in weak
  inversion a g2 40 mV low is about twice the core's current. vref does not see
  it (at most 1.204 V there). A pull current mirrored from ib_amp, so that it
  follows the bias instead of an en-gated device, did not help: with 4, 6 and 8 uA
  vtop peaked there at 1.372, 1.391 and 1.340 V, and 8 uA raised the vref peak at
  fast to 1.301 V. The design keeps the en-gated limit, and the crossing stays on
  the pending list.

Other attempts at the wake-up at slow
  Moving the trim switches' wells from vdd to vtop changed nothing (3.90 us at
  slow) and raised the vref peak at fast to 1.2385 V. Taking out the 1 pF on
  the bias mirror's gate slowed slow to 4.47 us. Without the 0.35 pF on vsel the
  wake-up was 0.15 us shorter, but the capacitor holds the buffer's kick (Trim
  selector) and stays.

  The variant figures in this note and the six before it come from signoff sim
  runs on changed netlists or from copies of their decks run in ngspice outside
  signoff; the figures of the design as built come from the records named in the
  datasheet.

Output buffer (fw_buffer)
-------------------------

Top current starved at slow
  The NMOS sink that fed the pbias diode had only 0.09 to 0.12 V of VDS at slow,
  so the top sources fell to 5.2 uA against an 8.2 uA tail and the folded branches
  carried about 1 uA. The bias devices now run in weak inversion, the resistor drop
  is smaller, and the top sources carry three times the diode leg.

Mirror in triode at slow
  The bottom mirror had 0.11 V of VDS against 0.16 V of VDsat, which cut the first
  stage's gain to 52.7 dB. A longer level-shift resistor on ncas raised the gain to
  62 dB or more at every corner.

Slew short at slow with the real bias
  The constant-gm bias falls to about 70 % at slow while the pair's gm holds, so
  the slew rate was 2.4 to 2.6 V/us. A lower pair gm/ID (L 8) and Cc of about
  1.3 pF restored 3.6 V/us or more, with the UGF at 3.9 to 5.8 MHz.

Offset sigma too high
  The bottom mirror at gm/ID 13 gave 1.5 to 1.6 mV of input-referred sigma. The
  mirror now runs at W 4, L 8, and its lower pole, which cut the phase margin at
  fast to 55 deg, is answered by a longer Rz (63 deg or more).

Lengths outside the tables
  Early lengths of 5, 5.5, 7 and 11.33 um had no gm/ID table, so the sizing could
  not recompute them. Every length is now one that the tables hold.

Loop bench port order
  A first draft of the buffer loop bench swapped inm and out on the buffer, and
  the loop gain read a flat -0.5. A check on a loop with a known return ratio
  caught it.

Mirror squeezed by the larger sources
  Raising XM3 and XM4 to 1.32 times the tail left XM9 with 12 mV over VDsat at
  fast and 7 mV at ss, 125 C. XM9 and XM10 are now W 6.

Buffer oscillated with its series resistor
  Cc returned from out into sink_a through the old 9.4 kOhm resistor read 88 to
  97 deg of margin on the loop bench, but the loop gain came back above 0 dB near
  30 MHz (up to 6.7 dB) and the buffer oscillated at 13.7 MHz with 0.6 to 0.85 V
  peak to peak at every corner. The inner loop from out through Cc, sink_a and
  XM8 to gate2 and XM11 loses about 5 deg for each kOhm in series. Both loop
  benches now force the margin to 0 where the gain climbs back through 0 dB
  above the crossover, and the supply-step bench gives failing values for an
  output that never settles.

Buffer step held by ncas
  Cc straight into sink_a, with nothing else, rang at tt and oscillated at slow.
  A capacitor from gate2 to vdd damps the inner loop and lets gate2 follow the
  supply: 0.98 pF left 64.5 / 68.2 / 59.1 deg and a buffer step of 11.0 / 11.3 /
  10.5 mV (tt / slow / fast), and 2.06 pF 55.6 / 60.5 / 48.6 deg and 9.8 / 10.7 /
  8.9 mV. Over a grid of Cc 1.27 to 1.93 pF, Rz 0 to 6 kOhm and 1.59 to 2.60 pF on
  gate2 the step stayed at 9 to 12 mV, because the output follows ncas at high
  frequency and the step coupled about 10 mV onto it. 0.29 / 0.58 / 0.98 pF from
  ncas to vss gave 5.8 / 5.1 / 4.7 mV. With 0.81 pF there, Rz of 0, 1.4 and 3 kOhm
  and 0.52 to 0.98 pF on gate2 all gave 4.1 to 4.9 mV. Cc of 1.0 pF lost margin at
  fast (47 to 51 deg), and 1.47 pF slowed the rising slew at slow to 2.1 V/us. The
  design takes Cc 1.27 pF, Rz 1.4 kOhm, 0.98 pF on gate2 and 0.81 pF on ncas: 67.6
  / 72.1 / 61.9 deg and 4.3 / 4.5 / 4.2 mV. Those variant figures come from copies
  of the loop and supply-step decks run in ngspice outside signoff.

Trim selector (fw_trim)
-----------------------

Switches too weak at slow
  With the tree's switches at W 0.42 the path to vsel conducted only once vtop
  neared 1.1 V at slow, and the clamps' turn-off charge left the tree nodes near
  -0.46 V when they were released. vsel then jumped, and vref overshot to
  1.2097 V against a final 1.1973 V. At W 1 the wake-up is monotonic again
  (peak 1.1973 V, 5.28 us on the schematic). Wider switches do not shorten the
  wake-up: at tt W 0.42, 1 and 2 gave 3.99, 4.01 and 4.07 us.

vref peak at ss with low passives
  The corner crossings found vref peaking at 1.268 V during wake-up at ss with
  low passives, 1.62 V and -40 C, against 1.218 V before the trim. The selected
  tap has a source resistance of about 175 kOhm, where the old divider tap had
  about 10 kOhm, so when the buffer comes alive its input pair kicks vsel up by
  about 40 mV and the buffer follows. A MIM capacitor on vsel absorbs the kick.
  0.25 pF left the peak at 1.238 V, 0.35 pF gave 1.223 V for 0.13 us of wake-up
  at tt and 0.15 us at slow, and 0.5 pF gave 1.202 V for 0.58 us at slow. The
  design takes 0.35 pF.

Trim bench guard too tight under mismatch
  The trim bench first reused the 1 mV sense-node guard and the 1.164 to
  1.236 V window of the other benches, and marked a good sample that read
  1.1613 V at code 0 as not regulating. Codes 0 and 63 lie outside the window
  by design. The guard now takes the sense nodes within 3 mV (the amplifier's
  offset sigma is 0.4 mV), vref within 1.1 to 1.3 V, and a settled reading.

Drift bench window at the trim ends
  The drift bench's guard held vref to 1.164 to 1.236 V, which code 0 leaves at
  slow and fast (a lowest vref of 1.1632 and 1.1615 V). The window now moves with
  the code by 1.071 mV a step.

Drawn core (fw_core layout)
---------------------------

Ring implant cut at the outline
  The substrate ring's tap ran to the outline and its psdm stopped there, so the
  implant did not enclose the tap on the four outer edges (psd.5a, at least
  0.125 um). The kit's KLayout deck that the sign-off runs has no rule on psdm
  around diffusion or tap, and Magic's rules did not flag it, so the sign-off
  passed. The psdm now reaches 0.125 um beyond the ring's tap on every side, and
  the outline with it.

Pair gates shorted in LVS
  The gate stubs of the pair's two mirrored columns overlapped over the shared
  gate buses, so sa and sb were one net. The stubs of the two columns are now
  offset by 0.6 um either way.

NPC spacing between resistors
  NPC drawn per resistor at the 1.62 um pitch left gaps of 0.02 um (npc.2, 94
  errors). One NPC now covers the whole resistor row.

Local interconnect too close to the last contact
  The li over the pair's source and drain strips ended too near the last licon
  and mcon (li.5, ct.4). The li now runs from 0.12 um to 59.88 um along the
  finger.

Q2 emitters on vss in the centroid measurement
  KLayout 0.30.12, splitting the large li polygon with 68 holes during netlist
  extraction, filled some holes, so the measurement joined the eight Q2 emitters
  to vss through their base rings while Magic's LVS matched. The measurement now
  cuts every layer into trapezoids before extraction, and a test fails without
  that.

Both emitter drops in one column
  When Q1 was moved off centre, the met3 drops of qa and qb came down the same
  column and shorted the two nets. The qb drop is now placed at a Q2 outside Q1's
  column.

Centroid bench gave no value
  The first centroid command read the GDS alone, and signoff refused its figures
  because the command never read the extracted netlist. The measurement now holds
  every device group's count in the GDS to the extracted netlist, so the figures
  belong to the circuit that is signed off.

Wiring resistance solved on a near-short
  The first wiring measurement joined nodes that touch with a 1e-9 Ohm resistor,
  which left the network ill-conditioned: ideal arms read 0.1 to 4 % low and
  wiring read up to 8 kOhm. Nodes joined without resistance are now merged before
  the network is solved.

Pair taps tied to vss through the substrate alone
  Raising the pair to make room for its bus joiners cut the li between its tap
  strips and the side ring. LVS still matched, because both are the substrate, but
  the measurement found the dummy gates on an unlabelled net. Every tap strip now
  has an li strap to the ring.

Uncontacted resistor head taken for a dummy
  A resistor head without licon looked like a shorted dummy to the measurement. A
  head whose net no label and no other head reaches is now refused, and a test
  holds it.

qa shorted to qb
  Widening Q1's met3 drop first touched the qb drop. The measurement reported one
  net carrying both labels, and the drops were spaced apart.

Wiring mismatch of the taps at 0.035 %
  The first redrawn row put single via2 cuts on the qa path, and tap A's wiring
  was 0.035 % of the arm above tap B's. Direct met3 drops with via arrays, three
  mcon columns a head, 1.4 um pads, 1.6 um tracks and the 21 kOhm nets nearest
  the row brought the worst partner difference to 0.0067 %.

Behavioural model (model/felrefwake.va)
---------------------------------------

Core loop as two poles
  The first model placed a second pole so that an integrator gave the core loop's
  measured crossover and phase margin. It overshot by about 5 % of its step and
  then undershot by about the whole 0.1 % band, so it settled late: 11.9, 9.8 and
  24.5 % slower than the transistors at tt, slow and fast. The loop gain falls at
  20 dB a decade up to 1 MHz while its phase falls in proportion to frequency, as
  behind a delay of about 150 ns, and the transistors' step overshoots by under
  2 % at tt. The model now takes the excess phase at crossover as a delay, made
  of four equal lags, and lands within 3.6, 7.2 and 11.9 %.

Slope after the release taken as a slew limit
  vtop's slope from 85 to 95 % of its final value after the start-up lets go
  (0.39 V/us at tt) was tried as a slew limit on the core loop. It made the model
  11 to 12 % slow at every corner, because in that range the slope is what the
  linear loop gives for the error it sees, not a limit. The core bench no
  longer prints the slope, because its window does not exist when the start-up
  lets go late.

Core loop's integrator after the reworked start-up
  With the pbias boost and the replica pull in, the model that closed the core
  loop after the release as an integrator with the loop bench's crossover and
  margin was 26.8 % fast at slow (2.94 against 4.01 us; 3.2 % at tt and 13.2 % at
  fast). After the release the transistors spend their time in the slow approach
  of the sense taps, a second pull of the start-up and the trim tree's lag, which
  no loop figure gives. The model's core now approaches its value with one time
  constant set so that its tap reaches the 0.1 % band when the core_start bench's
  tap does. Estimated from the same records, a time constant taken from vtop's
  own 0.1 % time would have been about 9 % off at slow, and one taken from the
  tap's last decade about 42 % off at tt.
