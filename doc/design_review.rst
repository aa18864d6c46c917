Design review
=============

The plan was read by reviewers who had no part in it and were given only the requirements and the
plan. They worked concrete cases by hand and ran no simulation, so each severity below is theirs and
each figure in the cases is an estimate. A second reading of the plan and the specification added
cases S1 to S3, and a reading of the first complete circuit added R12 to R20, some of them measured at ss_cold.
A third review, of the drawn core, added R21 to R25. A fourth review, of the plan for the drawn macro, the
trim and the 3.3 V threshold, added R26 to R33, and a fifth review, of the landed circuit, R34 to R36.
Every case that is fixed is covered by a bench of ``signoff/ramis.toml``. The open ones are listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The length term of the nmos barrier is cornered, so the threshold difference of a short and a long
       device moves by tens of mV at ss and ff. At a divider ratio of 0.1 the trip point lands far outside
       1.00 V ±70 mV at ss_cold and ff_hot.
     - serious
     - A device sweep over L and W at three corners and three temperatures comes first. M1 and M2 are
       chosen by corner spread, at a reference near 200 mV.
     - ``make vth-sweep``, falling_threshold at 3 × 3 conditions
   * - R2
     - At ss_cold the zero-VGS leakage is 0.2 to 1 nA, so on a 100 us ramp the reference is still near
       0 V when the hold lets go and reset releases 100 to 250 mV early.
     - serious
     - A start-up device charges the gate node while vref is low. A ready timer, a copy of M3 into a
       capacitor that only the hold resets, gates reset.
     - powerup_100us, reference_startup
   * - R3
     - Hysteresis from a cross-coupled load ratio spreads with the load devices' mismatch (σ of about
       8.5 mV at the supply) and drifts with temperature, so the 20 to 50 mV window fails in mismatch.
     - serious
     - Hysteresis comes from a switched rhigh segment of the divider, driven by the squared comparator
       output.
     - hysteresis, hysteresis_mismatch
   * - R4
     - With offset-sized loads the first stage takes 5 to 18 us to swing at ss_cold on 13.7 nA of tail
       and 13 mV of overdrive.
     - serious
     - A reference near 200 mV doubles the overdrive through a divider ratio near 0.2. The comparator
       may take up to 120 nA.
     - fast_detection, wakeup_time
   * - R5
     - After power-down the second stage drives ``out`` high before the first stage has decided, and the
       wake-up timer ends first, so reset releases and is withdrawn.
     - serious
     - In power-down every comparator node is held in the "supply low" state, so after release the
       output leaves it only by a decision.
     - wakeup_held
   * - R6
     - A reset that is already high at 0.6 V and a release at 0.9 V that stays released would both pass the
       first figures.
     - serious
     - Reset above vdd/2 at the 0.6 V crossing counts as a release there. The wake-up figure counts any
       release at 0.9 V and every withdrawn release at vdd. Each figure has tests with known answers.
     - powerup_100us, powerup_10ms, wakeup_held, ``tests/test_measure.py``
   * - R7
     - A full swing on an input device's drain kicks vref and vdiv by 5 to 8 mV through Cgd, more than
       the hysteresis step, and vref recovers in up to 35 us, so the output can chatter.
     - moderate
     - The input pair's drains are held at low swing by a cascode on the mirror side.
     - comparator_stability, driven by the real divider and reference
   * - R8
     - Timed from the end or the start of a 10 ms ramp the bias start-up figure is either trivial or
       impossible.
     - moderate
     - The figure is the longer of pd release to 10 % of final and vdd passing 0.85 V to 10 % of final.
     - bias_startup
   * - R9
     - Kind models alone would judge a drawn core on its schematic and never run DRC or LVS.
     - moderate
     - Each drawn block gets its layout key and a configuration of kind analog.
     - ``signoff/ramis_ref.toml``, ``signoff/ramis_cmp.toml``
   * - R10
     - Measuring the rising threshold of the 10 ms power-up with a 40 ms ramp is too long for CI.
     - moderate
     - The slow ramp crosses only 0.94 V to vdd, 7 to 11 ms.
     - powerup_10ms
   * - R11
     - At ff_hot the leakage current is 20 to 90 times the typical one, so M1 and M2 leave weak
       inversion and the reference loses its temperature compensation.
     - moderate
     - M1 and M2 are sized for an inversion coefficient below 0.1 at the ff_hot current.
     - falling_threshold at 70 C at every corner
   * - S1
     - After a dip to 0.3 V at typical and 70 C the bias and comparator have died, but only pd reset the
       wake-up timer, so reset could release near 0.9 V while they restart.
     - serious
     - The low-supply hold resets the wake-up timer as well as pd. The function bench has a 50 us dip to
       0.3 V with a 100 us recovery, and a bench of its own compares the release after that dip with the
       rising threshold that it measures.
     - function_typical, function_corners, function_hot_dip, dip_recovery
   * - S2
     - In a long power-down the first-stage output, pulled to vdd, back-feeds the input pair and charges
       its source and well, which kicks vref by about 100 mV at release. A short pd pulse in a bench hides
       it.
     - serious
     - The inp-side cascode is off in power-down, so the pulled-up first-stage output does not reach the
       pair. A leakage keeper holds the common source through the inn side, whose cascode stays on. The
       wake-up bench holds pd for 1.1 ms before each release.
     - wakeup_held
   * - S3
     - On a power-up that stops between the thresholds, ``ok`` can go high while vref is still settling,
       shorting the hysteresis segment. Reset then releases below the rising threshold.
     - serious
     - ``ok``, and with it the hysteresis switch, is held low until both timers have ended.
     - powerup_between_thresholds
   * - R12
     - M4 puts 460 um of drain on vdd, so a 1.14 to 0.85 V step in 1 us kicks the gate node and vref
       falls 32 mV, recovering on 0.5 nA. fast_detection misses at ss_cold.
     - serious
     - Smaller M4 devices were tried and starved M3 (see Design failures). M5 now cascodes M4, so the
       edge reaches the pair through M5 onto y, and the kick at ss_cold fell from 32 to 8.8 mV (a rerun
       of the detect deck with vref saved). The junction divider gives the comparator more overdrive
       for the same supply step, so fast_detection is met at every corner, but the kick remains.
     - fast_detection, reference_kick
   * - R13
     - The zero-VGS keeper of the comparator's common source spreads 5000 to 1 over corners, and cs
       carries 2 pF, so the decision after a long power-down takes 57.6 us at ss_cold.
     - serious
     - The keeper is gone. Both cascodes are off in power-down, and a replica of the inn side fed by a
       gate-tunnelling current holds cs at its working level, so release does not step cs. Wake-up is
       14.8 us at ss_cold. The 2 pF stays, because 1 pF slowed fast_detection at ss_cold to 5.5 us.
     - wakeup_time
   * - R14
     - The first hold inverter draws about 19 nA of crowbar current while its input rests mid-supply.
     - moderate
     - The pull-up that stays on at rest is gated from hd2, two diode drops below vdd, and a strong one
       is enabled only while pd is low and the wake-up timer is held or running. The hold draws 3.3 nA at tt, and the
       power-down current is 33.9 nA (idd, signoff sim).
     - supply_current_pd
   * - R15
     - ref_line and ref_start load vref with a PMOS stand-in, not with ramis_cmp.
     - moderate
     - ref_line and ref_start load vref with ramis_cmp, biased by ramis_bias and fed by ramis_div, as in
       the macro. Line sensitivity is 1184 to 3296 ppm/V and the start-up 136.4 us at ss_cold (CI run of
       commit ba7c7fa, extracted core). The configuration of the drawn reference alone can judge only
       benches whose cells all have a layout, so it now holds ramis_cmp as well and loads vref with
       the extracted comparator, biased by a diode fixture, which gives 1114 to 3291 ppm/V.
     - line_sensitivity, reference_startup, line_sensitivity_extracted
   * - R16
     - Every run uses backward Euler, which damps ringing, so a comparator that rings can look quiet.
     - moderate
     - The comparator alone, extracted, with its next stage as load and seeded input noise, runs with
       Gear order 2 and makes one edge per crossing at every corner. The whole-circuit stability
       bench still runs with backward Euler, because the second-order method stopped it at ss_cold
       and at tt, also at ``reltol=1e-5``.
     - comparator_stability_extracted, stability-second-order pending
   * - R17
     - In a dip to 0.3 V at ss_cold the hold never returns and neither timer restarts, so dip_recovery
       passes by a race.
     - serious
     - A deep-dip detector in ramis_out keeps the supply level of before the dip on a capacitor. When vdd
       falls about a PMOS threshold below it, it empties hsense and both timer capacitors, so a deep dip
       restarts the sequence as a power-up does. The wake-up timer is also reset while the comparator
       reads "supply low". The rows deep_dip_150, deep_dip_300 and deep_dip_450 (cold at ss_cold, hot at
       tt and 70 C) dip four times each and find no release below the rising threshold that the deck
       measures. A thick-oxide pull-down on kill lets go of mem below 0.5 to 0.65 V, so kill rises in
       every deep dip and both timers restart.
     - deep_dip rows
   * - R18
     - The comparator is held only by pd, so on power-up it reads "good" before deciding, and the ready
       timer lasts about 50 us at ss_cold, not the 0.5 ms of its comment.
     - serious
     - The comparator is now held by ``sleep``, which is pd or not ready, and ready includes the hold.
       The ready capacitor is 90 fF. The rows plateau_below_falling (every corner) and
       plateau_below_falling_hot (tt, 70 C) power up in 10 us to 20 mV below the falling threshold that
       the deck measures and count releases over 1 ms.
     - powerup_100us, plateau_below_falling, plateau_below_falling_hot
   * - R19
     - The pair's gate-to-cs capacitance drags vref by -3.6 % at the release after a deep excursion.
     - serious
     - The held common source removes the drag at release from power-down and at the end of the ready
       timer. The cs_drag bench runs the trip bench's 0.1 V/ms triangle to 0.9 V and then one to 0.7 V,
       and the rising threshold after the deep one moved by less than 0.01 mV at tt and at ss_cold. The
       deep_dip rows include 1 ms recoveries, each against the rising threshold of a 0.2 V/ms triangle
       in the same deck, which reads higher than the trip bench's 0.1 V/ms one.
     - hysteresis_after_deep_triangle, deep_dip rows
   * - R20
     - Figures a broken design could pass: extra_edges can go negative, dip_recovery hides a low static
       threshold, wakeup_held wakes far below the threshold, the function windows stop at 0.95 V, and no
       bench saves the internal nodes.
     - serious
     - cmp_stability fails when the comparator switches fewer times than the ramp crosses, and its
       supply noise comes from a .noise run whose operating point converges (it had been sized from a
       fallback operating point, -0.2 mV at tt and 150 mV at ss_cold). After its dip to 0.3 V the dip bench
       recovers in 100 us to 20 mV below the rising threshold that it measures and counts releases
       over 1 ms there, so no delay can hide a low threshold after the dip. The wake-up bench adds a third wake-up 20 mV below the falling
       threshold that it measures. The function bench's two low windows end where the supply reaches
       the rising threshold that it measures. Each of these decks saves the nodes that decide its
       event (comparator output, hold, timer capacitors), and each measurement has tests of the failing
       cases in ``tests/test_measure.py``.
     - comparator_stability, dip_recovery, wakeup_held, function_typical, function_corners
   * - R21
     - The stability figure counts only cmp edges inside a 0.3/0.7 band, so a cmp that lingers 40 us at
       half the supply with ±0.12 vdd of 125 kHz ripple reads 0 extra edges while a single-level input
       after it switches on every ripple crossing.
     - moderate
     - cmp_stability also saves okraw and rst_n, counts their edges at vdd/2 and reports the largest
       excess of the three over the crossings. Any of them with fewer edges than crossings fails the
       run. A test builds the lingering case and expects 12 extra edges on okraw.
     - comparator_stability, ``tests/test_measure.py``
   * - R22
     - okraw rising to rst_n released takes 4.5 us at tt and 70 C and 9.7 us at ss_cold, so on the
       1 ms recoveries of the deep-dip decks that delay alone is about the margin they print, and a
       comparator that decided at the falling threshold after a short recovery would still pass.
     - moderate
     - Each deep dip comes back to 20 mV below the rising threshold that its deck measures and rests
       there for 0.5 ms after the 100 us recoveries and 0.25 ms after the 1 ms ones, about twice the
       slowest restart of the timers at ss_cold. The rows count releases up to the end of each rest,
       and the release on the climb after it is printed against the same threshold.
     - deep_dip rows, ``tests/test_measure.py``
   * - R23
     - The sign-off took 69 minutes on 8 cores and about 480 CPU minutes, past CI's limit of
       2 hours on a 2-core machine.
     - serious
     - The whole-circuit runs use ``reltol=1e-5`` with the 0.5 us step cap, the divider's legs are
       written as 19 rhigh pieces in place of 136 units, and the extracted reference keeps its long
       repeated instances once each with the kit's multiplier. The threshold triangles, power-up,
       detect, cs_drag, function and deep-dip decks simulate only what decides their figures. Each
       trial and its figures are in ``doc/failures.md``, and the README gives the CI time and a table
       of runs and minutes for each bench. CI of commit e6238e3 took 852 s on 8 cores and 86.7 CPU
       minutes.
     - CI time and CPU time in the README
   * - R24
     - The Schmitt output stage of the specification had lost its feedback pair, whose regeneration had
       stopped runs, and the 0.5 us step cap had never been run with the pair in place.
     - serious
     - The pair is back on stacks of 0.15u/2u PMOS and 0.15u/6u NMOS with 0.15u/1u feedback, switching at
       0.68 to 0.71 and 0.28 to 0.30 of vdd over the corners. No run of the whole configuration stopped
       with it. The row output_ripple runs a 0.2 V/ms triangle through both thresholds with 30 mV peak
       to peak of 200 kHz ripple on the supply and counts rst_n edges beyond one assert and one
       release.
     - every whole-circuit row, output_ripple
   * - R25
     - The hold lets go at 0.96 V at ss_cold on a 1 ms ramp, 26 mV below the falling threshold, so a
       slower sense node or a faster ramp would let the hold rather than the comparator set the release.
     - moderate
     - The strong pull-up above sets the release, and the capacitors that lag the sense node are
       smaller. On ramps of 10 us to 10 ms the hold lets go at 0.73 to 0.96 V, at least 41.0 mV below
       the falling threshold at ss_cold, ss at 70 C, tt, tt at 70 C and ff_hot (signoff sim).
     - hold_release_margin
   * - R26
     - With the 3.3 V falling threshold at 2.80 V ± 140 mV and up to 140 mV of hysteresis, the rising
       threshold can reach 2.99 V at ss_cold with mismatch, so a 3.3 V supply that settles at 2.97 V
       never releases its reset.
     - serious
     - The 3.3 V threshold at 2.70 V ± 140 mV with 40 to 100 mV of hysteresis (architecture,
       Revision 4).
     - open: the 3.3 V threshold is later work, listed as ``threshold-3v3`` in ``signoff/pending``
   * - R27
     - A trim register reset by rst_n is cleared by a brown-out, so a part trimmed by three codes or
       more can reset in a loop while the supply sits between its trimmed and untrimmed thresholds.
     - serious
     - An output por_n, low only while the low-supply hold is asserted, resets the trim register.
     - open: the trim and por_n are later work, listed as ``trim-4bit`` in ``signoff/pending``
   * - R28
     - Trim segments in the bottom leg move the threshold as 1/R, so the steps run from 5.0 to 7.9 mV
       and the range and the largest step cannot both pass at every corner.
     - serious
     - Trim segments in series with the hysteresis segment between the legs' junction and the tap,
       where each adds a step linear in the code; the range written against each corner's code 0000.
     - open: ``trim-4bit`` in ``signoff/pending``
   * - R29
     - Each trim step scales with the PTAT reference, so a code chosen at 27 C is off by −5.6 % of its
       shift at 0 C and +8.9 % at 70 C, 13.5 mV in all against a ±10 mV row.
     - serious
     - The trimmed row at ±15 mV with ±10 mV as the aim, or steps that move c and 1/k together.
     - open: ``trim-4bit`` in ``signoff/pending``
   * - R30
     - The trim and 3.3 V rows as written would take about 225 core-minutes against CI's 150.
     - serious
     - Thresholds at every code, temperature and sample from one DC deck of reference, divider and
       comparator; transients only at the extreme codes and for event rows; each step measures its
       CI cost before it lands.
     - open: ``trim-4bit`` and ``threshold-3v3`` in ``signoff/pending``
   * - R31
     - A row on ramis_out with the comparator input at "supply low" keeps rst_n low whatever the hold
       does, so a broken hold would pass.
     - moderate
     - benches/out_hold.sp drives the comparator input to "supply good" through 100 kΩ from the start,
       so only the hold and the timers keep reset low, and prints the supply at the first release on
       ramps of 100 us and 10 ms. The measurement is tested on a transistor run of the output stage
       before its hold was mended (``tests/cases/out_hold_unasserted``), whose hold did not stay
       asserted on the 10 ms ramp and released at 0.19 V; the test expects that release and a count
       of 1.
     - powerup_hold_extracted, ``tests/test_measure.py``
   * - R32
     - Signoff's extracted key asks for half of Magic's capacitance summed over the cell, which the
       vdd and vss straps of a macro hold alone, so a grouped netlist could drop every signal net's
       wiring and pass; committed wire loads would go stale.
     - moderate
     - A test that compares the grouped netlist with Magic's net by net on every signal net, and one
       that compares each estimated wire load between blocks with the same net of the macro's
       extraction.
     - open: both need the macro's top cell, listed as ``wire-loads-by-net`` in ``signoff/pending``
   * - R33
     - A second comparator on the core's vref doubles its load, slows the reference start towards
       270 us at ss_cold and couples a 3.3 V step into the 1.2 V threshold.
     - moderate
     - The 3.3 V channel has its own instance of ramis_ref.
     - open: ``threshold-3v3`` in ``signoff/pending``
   * - R34
     - The ready timer's leakage copy ran at the full supply, where DIBL made it 5 to 5.8 times a
       reference unit, 87 nA of the macro's 467.5 nA in power-down at ff_hot, with the weak hold
       pull-up's crowbar and the logic's off leakage beside it.
     - moderate
     - The copy is a one-unit M3, M4, M5 stack at M3's drain voltage, the timer capacitor is resized
       against reference_startup at ss_cold, the weak pull-up is gated from the sense node and the
       hold's pull-down is a stack of three short devices. Figures and attempts are in
       ``doc/failures.md``.
     - idd_powerdown, idd_active, reference_startup, powerup rows, the datasheet's current table
   * - R35
     - The false-trip estimate holds device noise only, while rail noise reaches the comparator input
       through the divider's speed-up capacitor, divided by about 3.
     - moderate
     - Add the rail's noise times the tap's and vref's transfer, state the rail noise assumed, and
       give the largest rail noise for which the estimate stays below 1e-6.
     - open: ``rail-noise-false-trip`` in ``signoff/pending``
   * - R36
     - With ``method=gear maxord=1`` in the configuration's options, a deck's ``method=trap`` stays
       first order unless it also sets ``maxord=2``.
     - note
     - benches/cmp_alone.sp and ``signoff/ramis_cmp.toml`` set ``maxord=2``; any second-order trial
       sets it too.
     - comparator_stability_extracted
