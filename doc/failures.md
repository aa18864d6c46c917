# Design failures

Each entry is a failure met while building the circuit, with its cause and the fix or the state it was left in. Figures are from the schematic unless an entry says otherwise.

## Reference temperature drift is PTAT

- Seen in: `make vth-sweep` and benches/ref_line.sp at 0, 27 and 70 C.
- Cause: in this kit the short device has the smaller threshold slope (about -0.80 mV/C at 0.13 um against -0.92 mV/C from 0.35 um up). Vth1 - Vth2 of a short M1 and a long M2 is therefore PTAT, as is the UT ln term. Zero TC needs an aspect ratio below 1, which leaves vref at 45 to 95 mV with 20 % to 35 % corner spread.
- State: attempt 1 of the falling_threshold row at 0 and 70 C. We took the pair with the lowest TC of those within ±2.5 % corner spread (M1 0.3u/0.13u strips, M2 0.15u/0.5u fingers). vref moves from 196 to 230 mV over 0 to 70 C at tt (about +2300 ppm/C), so the trip point moves by about ±8 %, which is more than the ±70 mV window. The row stays pending.
- Attempt 2, fixed: the threshold is now V_fall = c Vbe + vref/k_high. An npn13G2 heads a leg of 26 rhigh units, and a plain leg of 94 units runs beside it from the head switch, so the Thevenin source of the top is vdd - c Vbe with c = 0.783. The junction's CTAT share cancels the reference's PTAT slope, and the gain on vref errors falls from 4.8 to 2.6. A DC bench of the reference and this divider alone (benches/div_dc.sp) gives 1.002 to 1.009 V over 0 to 70 C at tt, 0.999 to 1.002 V at ss and 1.021 to 1.023 V at ff. The whole-circuit trip bench gives 0.996 to 1.023 V over the three corners at 0, 27 and 70 C, and 0.948 to 1.069 V with σ 23.5 mV over 30 mismatch samples (schematic, the whole run of the configuration).

## Reference start-up switched itself off on a fast edge

- Seen in: benches/ref_start.sp at ss_cold, 230 to 250 us to settle.
- Cause: on a 1 us supply edge the comparator gate couples vref up to about 440 mV. A start-up that senses vref then turns off at once, and vref must come back down through M1 on 0.5 nA.
- Fix: the start-up senses the gate node x instead. ss_cold settles in 72 us.

## Comparator cascode bulk forward-biased into the pair well

- Seen in: a scratch wake-up bench at ff_hot, a 127 mV downward kick on inn.
- Cause: with the cascode bulks at cs, the lifted first-stage output forward-biased a junction into the pair well in power-down.
- Fix: the cascode bulks are at vdd.

## Comparator common source droops in a long power-down

- Seen in: a scratch wake-up bench that starts in power-down. cs sat at 0.29 V against an active 0.47 to 0.53 V, and the decision after release took 18 us at tt and 41 us at ss_cold.
- Cause: with the tail and both cascodes off, cs and the pair well float and leak down.
- Fix, partial: a zero-VGS PMOS keeper holds cs through the inn side, whose cascode stays on, and the tail is 6 units. ss_cold still takes 12.5 to 17 us after release, because a leakage keeper spreads about 5000 to 1 over the corners while the tail spreads 3 to 1. The wakeup_time row is the measure.

## Hysteresis switch leakage moved the threshold

- Seen in: the divider scratch bench at ff_hot, the falling threshold moved by -5 mV with a 2u/0.5u switch.
- Cause: the switch gate leakage lands on the tap.
- Fix: the switch is 1u/0.13u.

## Divider tap set for a 200 mV reference

- Seen in: the first whole-circuit runs at tt, a falling threshold of 1.045 V.
- Cause: the reference came out at 209.8 mV at tt, and the tap had been set for 200 mV.
- Fix: the bottom leg is 12 units plus a 9 um fine unit, for k = 0.209.

## Whole-circuit transients stopped with "timestep too small"

- Seen in: most whole-circuit benches, always with "trouble with node vdd", at times that moved with any small change of the netlist or of the tolerances.
- What we tried: `reltol` from 1e-3 to 1e-5, `gmin`, `trtol`, `vntol`, KLU and the trapezoidal method each cleared some runs and broke others. Replacing every rhigh by an ideal resistor cleared most runs, so the r3_cmc resistor model takes part. A 0 V ammeter in series with the macro supply, the ready detector's switched load and the first hold inverter supplied from the diode stack each made failures more frequent.
- Fix: the supply current is read at the source, the ready detector has no switched load, the hold inverter is supplied from vdd, and the runs use backward Euler (`method=gear maxord=1`) with `reltol=1e-6`, `cshunt=1e-16` and `rshunt=1e14`. The shunts add 0.1 fF and 1e14 ohm at every node, far below the junction and wire loads and the leakage currents of the design. The hold inverter from vdd costs about 19 nA of crowbar current at tt, in power-down too.
- State: superseded by the entry on the NaN at the Schmitt flip, which names the cause. At the time, with these settings, 9 of 74 runs still stopped (tt at 70 C for trip and function, 6 mismatch samples of trip, powerup_10ms at ff_hot). The failing runs were kept as cases.

## Supply step kicks the reference down

- Seen in: benches/detect.sp at ss_cold, reset 13.8 us after the start of the edge against 10 us.
- Cause: the step from 1.14 to 0.85 V couples through the drain overlap of the 46 M4 devices into the gate node x, and vref falls by 32 mV. It recovers at about 1.7 mV/us on the leakage current, and the comparator decides only when vref has come back above the tap.
- State: attempt 1 of the fast_detection row at ss_cold. The row stays pending. A smaller M4, or a shield between vdd and x, is the next step.

## Comparator decision after a long power-down at ss_cold

- Seen in: benches/wakeup.sp at ss_cold, reset valid 57.6 us after pd release against 20 us.
- Cause: the leakage keeper of the common source is about 6 pA at ss_cold, so cs sits about 0.22 V below its active level after 1.1 ms of power-down, and the 6-unit tail recharges 2 pF slowly.
- State: attempt 1 of the wakeup_time row at ss_cold. The row stays pending. A keeper that follows the tail current, or a smaller cs capacitor with the pair well tied elsewhere, is the next step.

## Ready timer detector stalled and switched its own load

- Seen in: whole-circuit runs stopping as the ready timer ended, and in the scratch bench as a source-tied leakage copy that stalled near mid-supply.
- Cause: the zero-VGS copy of M3 with its gate and source on the capacitor loses current to the body effect, so the detector needed a switched load, and that feedback loop made runs stop.
- Fix: one M3 unit leaks with its source at vss into a PMOS mirror, which charges the capacitor up to vdd, and a long inverter detects it.

## Reference mismatch with a larger pair

- Seen in: ref_line with 30 mismatch samples at tt. σ(vref) is 8.34 mV with M1 at 4 x 0.3u/0.13u.
- Tried: M1 at 17 x 0.6u/0.13u (1.33 um2) and M2 at 20 x 9u/0.5u, ng=60, with M3 at 14 units and the start-up devices scaled. σ(vref) fell to 3.21 mV (signoff, 30 samples), but the line sensitivity rose to about 9800 ppm/V at tt and 14500 ppm/V at ff and 70 C (scratch DC runs, not signoff), vref fell to 176.9 mV and ff moved -3.1 % from tt. A lower current density in the pair flips the sign of the corner shift (28 x 0.3u/0.13u gave ss +6 %, ff -6.6 %), and 14 strips of 0.6u gave good corners but σ 3.94 mV.
- State: attempt 1 of the falling_threshold_mismatch row with a larger M1. Not taken into the cell, because it breaks line_sensitivity at ff_hot, a row that is met. The next step is a better cascode of M3, so the larger pair keeps its line sensitivity.
- Attempt 2, a larger parallel pair with M4 cascoded: a new M5 above M4 (same width, gate at y) on the old pair cut the line sensitivity from 5053 to 1756 ppm/V at tt and from 8270 to 2497 ppm/V at ff_hot. Widening M5 to 193 units made it worse at 0 C (5458 ppm/V at tt). With M5 in place, parallel pairs of 17 x 0.6u, 40 x 0.3u and 8 x 1.2u at 0.13u, with M2 at 20 to 30 units of 9u/0.5u, gave σ(vref) 2.8 to 3.3 mV and line sensitivity up to 4415 ppm/V, but vref was only 175 to 178 mV and the corner shift -3.6 % to -8.3 %. Shortening M2 to 0.35 or 0.25u mended the corners but brought vref down to 150 to 167 mV (scratch DC runs, and mismatch runs with signoff's seeds). Cause: the current is fixed, so a wider M1 runs at a lower current density, vref falls by about n UT per e-fold of width and the corner shift changes sign. The threshold's error follows σ(vref)/vref, so part of the gain is lost. Not kept.
- Attempt 3, three M1 devices in series (8 x 0.6u/0.13u each, M2 at 8 to 12 units): σ(vref) 3.15 mV, vref 222 to 230 mV, but ff at 0 C +3.8 % (scratch runs). Not kept for the corner spread.
- Attempt 4, two M1 halves in series (8 x 1.2u/0.13u each), M2 at 22 x 9u/0.5u ng=60, M3 at 14 units, M4 at 60 units with M5 (60 units) above it, the divider retuned to c = 0.752 and k_high = 0.354: σ(vref) 2.43 mV, and the trip's σ over 30 samples at tt 9.01 mV (0.970 to 1.013 V), against the aim of 10 mV (signoff sim, schematic). The start-up device mn went from 0.13 to 0.18 um long, because at 0.13 um the start-up took 201.3 us at ss_cold, just over the limit; it is now 114.6 us. Of the threshold's σ, 7.3 mV comes from the reference, 2.2 mV from the divider and about 3.5 mV from the comparator's offset (scratch runs with the kit's mismatch switched off block by block). Kept.

## Supply kick through M4, smaller M4

- Seen in: the fast_detection row at ss_cold.
- Tried: M4 as 2 x 5u/0.5u, 1 x 4u/1u and 2 x 10u/1u, to cut its drain on vdd. Each leaves M3 at 1 to 8 mV of Vds, the reference current at 4 to 6 nA and the line sensitivity at 65000 ppm/V or more, because M4 must be far wider than M3 in W/L to hold M3 in saturation.
- State: attempt 2 of the fast_detection row. M4 is unchanged. A shorter M4 with the same total width over length as now (for example 110 um at 0.5 um) would cut the overlap by four, and is the next step.
- Later: with M5 cascoding M4 (see the reference mismatch entry), the supply edge reaches the pair through M5 onto y. The detect deck of the CI run of commit 6b1a893, rerun with vref saved, shows vref falling by 8.8 mV at ss_cold (3.7 us after the step) and 8.0 mV at tt, against 32 mV before, and fast_detection is 2.25 us at worst.
- Row: the detect deck's measurement now also gives vref_kick_mv, the largest move of vref from its value at the step to the end of the run, and the row reference_kick holds it to 20 mV. It is 8.80 mV at ss_cold, 8.00 mV at tt and 5.54 mV at ff_hot (signoff sim, extracted core).

## Hold detector without crowbar current

- Seen in: a scratch bench of ramis_out alone at tt, 31 nA against the 20 nA of its budget, mostly the first hold inverter while hsense rests at 0.54 V.
- Tried: a 1u/0.13u zero-VGS PMOS as the inverter's pull-up. The block fell to 11.6 nA, but on a 1 ms power-up at tt the hold released at 0.58 V and reset was high at 0.6 V (function bench, one error).
- Also seen there: the comparator, released from its held state by the ready timer, drove okraw high at 0.6 V with vdiv at 0.08 V and vref at 0.21 V. Its cause is not found, and the comparator at 0.6 V has not been run alone.
- State: reverted. The crowbar stays, and supply_current_pd is still met. With the hold released at its designed level the same bench had no error at tt.
- Later: the hold now pulls up from hd2 at rest, and the crowbar is gone (the entry on the hold released near the falling threshold).

## NaN in Newton at the Schmitt flip

- Seen in: trip at tt and 70 C, stopping at 2.520 ms with "timestep too small ... node vdd".
- Found: with `set ngdebug` ngspice reports "node vdd is nan" ten times before the stop, so the step shrinks because every Newton retry starts from a NaN, not because of the error estimate. At that instant vdiv is 60 uV below vref, the comparator output passes 0.33 V and the Schmitt trigger starts to regenerate. The kit's r3_cmc rebuilt with NaN checks on its currents and charges reports none, and a DC sweep of one rhigh over ±60 V gives no NaN, so the resistor passes the NaN on but does not make it. The stop depends on the step sequence: 3 of 12 and 3 of 24 maxstep values stopped, and reltol of 2e-6 or 5e-7 did not help.
- Case: tests/cases/timestep_trip_tt70.sp restarts the run from its node voltages at 2.50 ms and stops after 20.6 us, in under 2 s.
- Found later: a PSP103 build (openvaf-r, from the kit's Verilog-A) that prints any NaN or infinite current or charge prints none in the case deck. The same build printing terminal voltages above 3 V shows the Newton iterate itself going astray. The first failing iterate puts okraw and sx, the Schmitt nodes, at about 125 V, and the comparator output near 1500 V, before anything is NaN. PSP103 as compiled for ngspice has no voltage limiting, unlike ngspice's own MOS models, so a Newton step taken from a long time step across a regenerating node can land tens of volts away. ngspice then retries the shorter step from that last iterate, because an OSDI device reads its voltages from the previous iterate and has no predictor, and the junction currents at such voltages end in NaN.
- Fix: two parts. The Schmitt trigger loses its feedback pair, so the only regenerating loop left is the divider's hysteresis tap, which passes through the slow comparator (the tap already gives 31 to 38 mV of hysteresis). Every whole-circuit deck takes internal steps of 0.5 us at most, so the first step over an event is short. The four runs of the whole configuration that still stopped with the Schmitt pair gone (powerup_10ms and powerup_mid at ss_cold, function at tt, cmp_stability at ss_cold) were rerun from their decks with half and a quarter of the old maximum step. Each of the first three finished both times, in about the same time as the stopped run. In the whole run of the configuration that followed, with every later change of the circuit, one run stopped: cmp_stability at ff_hot, 28 us into its power-up ramp. That deck runs at reltol 1e-4 to stay within minutes, and at 1e-6 its ss_cold run did not end within 29 minutes, so comparator_stability stays pending.
- Later: the pair is back, sized afresh, and with the 0.5 us cap no run of the whole configuration stopped (entry on the single-level input after the comparator).

## Comparator drags vref at release after power-down

- Seen in: a scratch block bench at ss_cold with the real reference, bias and divider, pd held 1.1 ms. vref rose to 0.36 to 0.37 V after release with the present cell, and no decision came within 30 us.
- Cause: about 0.24 pF of the 0.27 pF on vref is the pair's gate to cs, behind about 72 Mohm, so vref follows cs. Any held level of cs other than its working level (about vref + VSG) drags vref at release, and while the inn side carries no current the tail pulls cs up further.
- Tried: cs switched to vss or to inn in power-down (vref to 0.89 and 0.71 V), and a variant with one tail unit kept on into a dump device gated by inn, which holds cs within 1 mV of its working level and decides in 1.5 us while the bias runs. With the bias itself in power-down, pbias is at vdd, cs droops to 0.13 V and vref rises to 0.75 V.
- State: attempt 2 of the wakeup_time row, not taken into the cell.
- Attempt 3, fixed: both cascode gates go to pd, so the pair draws nothing in power-down, and a small replica of the inn side (0.5u/6u, gate on inn, source and bulk on cs, drain to vss) holds cs at vref plus the pair's VSG. It runs at the pair's current density from 1.4 nA at ss_cold, the gate tunnelling current of a 5u/5u PMOS mirrored eight times. Tunnelling rises 5 times from ss_cold to tt and 25 times to ff_hot, where a zero-VGS leakage rises by two to four decades. The hold stays on, so nothing steps cs at release, and the zero-VGS keeper is gone. The held level is 14 mV low at ss_cold, 16 mV high at tt and 59 mV high at ff_hot. Wake-up is 14.8, 10.3 and 6.7 us at ss_cold, tt and ff_hot, and the power-down current at tt rises from 43.75 to 49.65 nA (signoff sim, schematic). With 1 pF on cs instead of 2 pF, cs slewed fast enough to pull vref past vdiv on a supply step, and fast_detection at ss_cold rose from 1.0 to 5.5 us, so the 2 pF stays. The hold needs about 0.5 ms at ss_cold to charge the 2 pF after a power-up into power-down, and no bench releases pd sooner than that.

## npn13G2 stopped runs at ss_cold

- Seen in: the whole run with the diode-connected npn13G2 (base and collector joined at the top of the string), where trip, dip, powerup_mid, powerup_10ms and cmp_stability at ss_cold and 8 of 30 mismatch samples stopped with "timestep too small ... trouble with q.xramis.xdiv.xq.qnpn13g2".
- Tried: the collector at vdd with the base at the top (the drop is still one Vbe and the head switch still cuts it), Nx=2, and self-heating on. Each let the trip at ss_cold and 0 C finish, but a whole run with the collector at vdd, stopped before its end, had trip at tt and 27 C, powerup_10ms at all three corners, cmp_stability at ss_cold and ff_hot and 7 mismatch samples stop in the same instance, most of them as the hysteresis segment switches.
- Cause: ngspice names the first device type whose convergence test fails, and the VBIC instance is checked before the OSDI devices. With the PSP103 checks of the entry above, the stopped runs of this divider show the same Newton iterates at tens of volts in the comparator output and in ramis_out, so the junction is not the cause.
- State: fixed with the Schmitt trigger and step changes of the entry above, and the divider is in the cells.

## Stability bench with the second-order method

- Seen in: the cmp_stability decks of the whole run, rerun with `method=gear maxord=2`, `reltol=1e-6` and 0.5 us steps at most.
- Result: the ff_hot run finished, and the ss_cold and tt runs stopped with "timestep too small" at 65 us and 2.48 ms. The stops are the Newton excursion of the entry on the NaN at the Schmitt flip, which a second-order method meets more often.
- State: open. comparator_stability is still shown with backward Euler alone, which damps ringing. A block-alone comparator bench with fewer nodes is the next step.
- Tried again at `reltol=1e-5` (maxord=2 in the deck): ff_hot finished with 0 extra edges, tt stopped at 96 us in the power-up and ss_cold at 200 us at the end of the ready timer, both "timestep too small" (signoff sim, extracted core).
- Tried: backward Euler up to 1 ms, then `stop`, `option maxord=2` and `resume`, so that the second order covers only the noisy triangle. The run finished, but an LC test deck gives the same damping with and without the change of order, so ngspice keeps the order it started with and the run was first order throughout.
- The comparator alone, extracted and loaded by its next stage, runs with Gear order 2 at every corner and meets comparator_stability_extracted (signoff/ramis_cmp.toml). The whole-circuit row stays on backward Euler, listed as stability-second-order.
- Tried again on the present circuit (Schmitt input, new hold, `reltol=1e-5`, `option maxord=2` before the deck's tran): ff_hot finished with 0 extra edges, and tt and ss_cold stopped with "timestep too small" at 90.8 us and 221.7 us, on the npn13G2 of the divider as the timers end (signoff sim, extracted core, scratch copy of the deck). Four attempts, so the whole-circuit deck stays on backward Euler and the item stays open with ff_hot as its best figure.

## Stability noise sized from a wrong operating point

- Seen in: the run logs of cmp_stability. The deck sized its supply noise from a .noise run of the whole macro, but ngspice found that operating point only by its transient fallback, with vref at -2 mV at tt and 15 mV at ss_cold. The noise came out as -0.2 mV at tt (a negative deviation), 150 mV at ss_cold and 2.4 mV at ff_hot, so the row was judged on a wrong stimulus at two corners.
- Fix: benches/input_noise.sp runs .noise on the reference and the divider alone, whose operating point converges at every corner (vref 194 to 234 mV). Five times the input noise referred to the supply is 2.6 to 8.3 mV over the corners at 0, 27 and 70 C (signoff sim, schematic), and cmp_stability now applies the largest, 8.3 mV, at every corner. Without the comparator gates on its inputs the noise bandwidth of vref is wider than in the macro, so the figure errs high. The noise starts at 1 ms, after the power-up sequence. With noise from the start, the ss_cold run stopped with "timestep too small" at the end of the ready timer, near 0.2 ms.

## Comparator chatter at the rising threshold

- Seen in: cmp_stability with the corrected supply noise (8.3 mV), 2 to 6 extra comparator edges at every corner.
- Cause: the divider's hysteresis tap followed ok, which also waits for the wake-up timer. At the rising threshold the comparator therefore ran without hysteresis for the timer's 6 us, noise toggled it, and each toggle restarted the timer.
- Fix: the tap now follows okraw and rdone and holdb, so it switches on the comparator's own decision once the ready timer has ended. With the earlier comparator this let a vref drag at the end of the ready timer latch a release between the thresholds at ss_cold (powerup_between_thresholds, one release). With the held common source of the comparator that drag is gone, and the same run gives no release.

## Stability run stopped at ff_hot

- Seen in: cmp_stability at ff_hot in the whole run, "timestep too small" at 28 us in the power-up ramp, at the deck's reltol of 1e-4. Every other deck passes the same ramp at 1e-6.
- Tried: 3e-5 and 1e-5 on the stopped deck. Both finished at ff_hot with 0 extra edges, in 107 s and 176 s.
- Cause: with the looser tolerance the Newton iterate of the PSP103 devices wanders far enough in the ramp to meet the excursion of the entry on the NaN at the Schmitt flip. A tighter tolerance keeps the accepted steps nearer the solution.
- Fix: the deck runs at 1e-5. tt, ss_cold and ff_hot each finish in about 3 minutes with 0 extra edges (signoff sim, schematic).

## Comparator alone chatters on the schematic

- Seen in: benches/cmp_alone.sp (comparator alone, Gear order 2, 356 uV of seeded input noise) on the schematic, 4 to 8 extra edges at tt and ss_cold over seeds 1 to 6, and 0 to 2 at ff_hot.
- Cause: the comparator has no hysteresis of its own, and the schematic carries no wire load on o1 and out, so the output follows the input noise through the crossing. The extracted netlist puts 18.6 fF on o1 and 14.2 fF on out, which slows the second stage enough for one edge per crossing. The extracted devices with their wiring capacitors removed chatter as the schematic does. Without noise the comparator makes one edge per crossing at every corner, so it does not ring by itself.
- State: comparator_stability_extracted is met at the three corners on the extracted netlist, 0 extra edges for seeds 1 to 6 at tt and ss_cold. The margin is thin: at twice the noise one of three seeds at tt gives 2 extra edges, and at three times two of three give 6. In the macro the divider's hysteresis segment switches on the comparator's decision, and comparator_stability is met with 8.3 mV of supply noise.
- Tried: a quarter of a pbias unit fed into o1 while out is low, through a switch gated by out. With a 0.3u/0.5u switch between the source and o1 the hysteresis at the input was 2.49, 2.23 and 1.12 mV at tt, ss_cold and ff_hot, but the falling trip moved by 1.76 mV at ff_hot, because the short switch conducts while out droops near the trip. A 0.15u/2u switch still moved it by 1.24 mV. A 0.15u/10u switch was clean at the bench's noise, but at twice the noise out's swing coupled through its gate into o1 and gave 2 extra edges at ss_cold. With the switch moved to the supply side the coupling went, but 0.5u/10u (2.26 mV at ss_cold) was still crossed by the doubled noise.
- Fix: the switch (0.15u/10u, gated by out) sits between ls and the source, and the source is 0.6u/10u, 2.4 to 2.7 nA. The static input hysteresis is 2.4 to 2.7 mV at tt and ss_cold and 1.7 to 1.8 mV at ff_hot, schematic and extracted. cmp_alone gives 0 extra edges at the three corners for seeds 1 to 6 at the bench's noise and at twice it, on the schematic and the extracted netlist. Only the rising trip moves, and the source draws nothing while out is high or in power-down. The whole circuit's hysteresis rises from 33.6 to 38.0 mV to 40.9 to 46.7 mV (trip at the three corners and 0, 27 and 70 C, extracted core), fast_detection is 3.79 us and wakeup_time 16.5 us at ss_cold (signoff sim).

## Dip recovery against a threshold of the same slope

- Seen in: the dip bench, which compared the first release after a 50 us dip to 0.3 V and a 100 us recovery with the rising threshold of a 0.2 V/ms triangle, so the comparator and timer delays on the fast recovery could hide a low threshold after the dip.
- Tried: the rising threshold taken on a triangle leg as steep as the recovery (about 9 mV/us). At tt the release came 13 mV above it, but at ff_hot both releases came only after the supply had reached vdd (margin -0.01 mV), and at ss_cold the triangle's reset did not release on its 33 us leg at all, so the figure could not be measured. The delays are longer than the leg, so the two releases say nothing about the threshold.
- Fix: the recovery now stops 20 mV below the rising threshold of the 0.2 V/ms triangle and rests there for 1 ms, where reset must stay asserted, and then climbs at the triangle's slope. The row counts releases before the climb, and the deck also prints the supply at the release on the climb, less that threshold.

## Deep-dip detector let mem follow the supply down

- Seen in: the deep_dip benches, where kill stayed below 18 mV at tt and 70 C and rose only for dips to 0.15 V at ss_cold. A deck of ramis_out alone (a 10 nA PMOS diode for pbias, cmp following vdd above 1.0 V) with a 10 us fall from 1.14 to 0.3 V at ss and 0 C showed about 1.8 nA from mem into xkp's source for the whole edge, while xkd, body and junction currents were 0.04 nA or less. mem fell from 1.096 to 0.598 V, kill peaked at 4.2 mV and rcap only fell to 0.30 V.
- Cause: xkp and xkn form an inverter that runs from mem with vdd as its input. The thin-oxide xkn sinks hundreds of nA at mid-supply, so mem follows vdd down a subthreshold VSG above it whenever its charge rate (C dV/dt, about 1.5 nA for 20 fF) is below what xkn sinks, which holds until vdd is below about 0.25 V.
- Tried: a pull-down fed from the bias (1.5 nA) plus a zero-VGS leak, with two 0.15u/10u PMOS in series as xkp. kill reached only 0.16 V for a 0.45 V dip at ss and 0 C, and the long gates pulled mem down by their coupling to the well. A single 0.15u/10u xkp with the same sink emptied the capacitors at ss and 0 C, but kill reached only 0.08 V at tt and 70 C, because a sink as large as C dV/dt is the failing condition. A thick-oxide xkn with mem still at 20 fF reached 0.20 V at tt and 70 C.
- Fix: xkn is a thick-oxide sg13_hv_nmos 0.3u/10u, which lets go of mem below 0.5 to 0.65 V, and mem is 60 fF. On the block alone kill peaks at 0.88 to 0.90 V at ss and 0 C and 0.59 to 0.62 V at tt and 70 C for dips to 0.45, 0.3 and 0.15 V, and at 22 mV at most on the 1 us step of the detect bench. In the whole circuit (signoff sim) kill reaches 0.88 V at ss_cold and 0.59 to 0.72 V at 70 C in every dip of deep_dip_450 and deep_dip_300, rcap and wcap are emptied, and the rows are met at 42.1 mV (ss_cold) and 3.6 to 4.6 mV (70 C). function has no error at tt and ss_cold, powerup_100us is met with 73.5 mV at ss_cold, wakeup_time is 14.4 us at ss_cold, and idd is 238.6 nA active and 49.4 nA in power-down at tt.
- State: fixed. In the CI run of commit 6b1a893, deep_dip_150 also shows kill at 0.90 V (ss_cold) and 0.62 V (tt, 70 C), with rcap and wcap emptied. The release margins after the 1 ms recoveries at 70 C are small (4.9 to 7.4 mV in that run), and while vdd is near 0.3 to 0.4 V on a power-up kill floats to 100 to 240 mV, which only presses a reset that is already asserted.

## Sign-off over CI's budget

- Seen in: the CI run of commit 352c7ca, 69 minutes on 8 cores. The 88 runs of `signoff/ramis.toml` summed to about 480 CPU minutes, so a 2-core machine would have needed about 4 hours against CI's limit of 2.
- Cause: every whole-circuit run took internal steps of 0.5 us at most at `reltol=1e-6`, through about 2000 steps a simulated millisecond, and most decks simulated milliseconds that decide nothing (1.5 ms at full supply before each triangle, 0.3 V each way of slow ramp). Each of the reference's 176 instances was a PSP103 device, and each of the divider's 136 rhigh units a resistor with four internal nodes.
- Tolerance, trip at tt and 27 C, the old deck, one run each with six runs side by side: `reltol=1e-6` took 190 s, `1e-5` 100 s and `1e-4` 62 s, with falling_v 0.996806, 0.996806 and 0.996818 V and hysteresis 42.463, 42.462 and 42.445 mV. At `1e-4` trip at ss_cold and 0 C stopped with "timestep too small" at 0.202 ms, as the ready timer ends and its long inverter pulls rdn down. Tighter `vntol` and `abstol`, or `itl4=100`, stopped at the same instant. 5 fF on rdn, rdone, sx or okn let that instant pass and 20 fF on sleep or 5 fF on okraw did not, so the stop follows the step sequence, and none was kept. `1e-5` with `trtol=30` stopped trip at tt at 5.9 ms. At `1e-5` a step cap of 1 or 2 us was slower than 0.5 us (neither run had finished after four minutes, against 84 s). Fix: `reltol=1e-5` with the 0.5 us cap.
- Divider: each leg is now written as rhigh pieces of up to eight units, 19 devices in place of 136, each as long as its units with their contacts (tools/write_divider.py). On the divider alone at tt (scratch DC and .noise runs) the tap voltage is the same to 0.1 uV, its mismatch spread over 200 samples is 0.885 mV against 0.878 mV with the units, and its noise from 1 Hz to 1 MHz is 102.3 uV against 102.9 uV. One device a leg had the same resistance and spread but 80.8 uV of noise, because each device lumps its capacitance at its ends, so the pieces stay. With one device a leg the trip at tt took about 10 % less time than with the units.
- Reference: tools/group_fingers.py --merge writes each group of equal instances at least 0.5 um long (M2, M3, M4 and M5) as one instance with the kit's multiplier m, 24 devices in place of 176, with each copy's share of Magic's junctions. M1, at 0.13 um, keeps its 16 instances, because the kit draws one 2 nm length error for each instance and scales only the threshold and mobility terms with m W L. The reference alone at tt (scratch runs of the extracted cell) gives vref within 0.1 uV of the schematic's instances, the same output noise to 1 MHz (79.93 uV), and σ(vref) 2.30 mV with mean 198.84 mV over 40 samples, against 2.27 and 2.30 mV and means of 198.89 and 198.24 mV for the instances over two sets of 40. ref_start at ss_cold settles in 136.41 us against 136.46 us, in 23 s against 60 s.
- Tried first: each class as one device with all of its fingers (M4 as w=600u, ng=60). The trip at tt took 38 s against 71 s and moved by 0.04 mV, but ref_start at ss_cold settled in 123.8 us against 136.5 us. PSP103 gives a device of many fingers less gate-drain capacitance than as many separate devices (7.3 fF for two 10 um fingers against 9.3 fF for two devices, ss at 0 C). The layout draws M4 and M5 as two PCells of 30 fingers each, so that case may well be nearer the silicon, but it is a change of the device model rather than of the simulation, and the multiplier keeps the schematic's instances and the slower start-up. With M1 merged as well, σ(vref) was 2.49 mV with the mean 1.3 mV higher.
- Decks: the threshold triangles (benches/triangle.inc) start their falling leg at 0.5 ms, because at ss_cold and 0 C the ready timer releases reset 0.22 ms into the run, and run at the deck's rate only from 1.08 V down to 0.92 V and from 0.94 V up to 1.13 V, at 1 V/ms elsewhere. The power-up decks hold 0.4 ms (100 us ramp) and 0.2 ms (10 ms ramp) at vdd and end their slow window at 1.13 V, detect steps at 0.5 ms, the function deck judges reset high 0.4 ms after each recovery, and cs_drag runs one triangle to 0.7 V at 0.1 V/ms in place of two.
- Results with all of the above (signoff sim, extracted core with the multiplier, each bench at tt, ss_cold and ff_hot): every run finished. The worst figures against the CI run of commit 6b1a893, whose decks and circuit were the same but for the mismatch draws: falling_threshold 0.98796 to 1.0002 V (0.988 to 1.000), hysteresis 40.14 to 46.12 mV (40.1 to 46.1), powerup_100us +51.69 mV (+51.9), powerup_10ms +0.883 mV (+0.89), fast_detection 2.13 us (2.25), wakeup_time 17.23 us (17.4), reference_startup 136.41 us (136.5), line_sensitivity 1184 to 3296 ppm/V (1194 to 3297), idd 238.2 and 52.68 nA (238 and 52.7), hysteresis_after_deep_triangle 40.80 mV (40.8), and no error, release or wrong release in function, plateau, dip, powerup_mid and wakeup. Each moved by less than a tenth of its margin. The 30 samples at tt give falling_v 0.9732 to 1.0109 V with σ 8.77 mV and hysteresis 40.26 to 43.78 mV, against 0.966 V at the lowest in the CI run of commit 352c7ca; the multiplier draws one set of numbers for each group of copies, so these are new draws of the same spread.
- Whole run: the CI run of commit 305cd21 (the hold, Schmitt input and ripple row merged as well) took 1566 s on a loaded machine and 107 CPU minutes, and stopped one run (the entry on the hold's enable). The CI run of commit ba7c7fa took 840 s on 8 cores and 86.7 CPU minutes, 711 s of it the 93 runs of `signoff/ramis.toml` (88.5 minutes by their run folders, trip 23.7 of them), and ended SIGNOFF OPEN with only model_agreement open. 2 cores would need about 45 minutes.
- With the model bench and its fault added, the CI run of commit e6238e3 took 852 s and 86.7 CPU minutes, 678 s of it the 94 runs of `signoff/ramis.toml` and 71 s its two faults, and ended SIGNOFF PASS.

## Deep-dip margins were the timers' delay

- Seen in: the deep_dip rows, which took the supply at the first release after each dip less the rising threshold of the deck's triangle. After the 1 ms recoveries at tt and 70 C they gave +4.9 to +7.4 mV, while okraw rising to rst_n released takes 4.5 us there and 9.7 us at ss_cold, 3.4 to 4.8 mV of the 0.75 to 1.05 mV/us recovery. After the 100 us recoveries the same delay is about 40 mV, so a comparator that decided at the falling threshold after a dip would still have passed.
- Fix: as in the dip bench, each dip now comes back to 20 mV below the rising threshold that the deck measures and rests there, and the rows count releases from the recovery to the end of each rest. The supply then climbs at the triangle's slope, and the release on the climb is printed against the threshold. At ss_cold the ready timer ends 0.23 ms into the rest after the 100 us recoveries and 0.09 ms into it after the 1 ms ones, and with the rest 20 mV above the threshold reset released about 40 us after that (scratch copies of the 0.15 V deck). The rests are 0.5 and 0.25 ms, about twice the restart.
- Cost: the dips are 0.1 ms apart at vdd instead of 2 ms, because rcap and vref have settled by then at ss_cold. mem then starts each dip near 1.01 V instead of 1.08 V, and kill still reaches 0.87 to 0.89 V at ss_cold and 0.59 to 0.62 V at tt and 70 C and empties hsense and both timers in every dip. A run takes about 45 000 time points against 60 000 for the old deck, but most of its time goes to the four falls through the falling threshold, the restarts, the releases and the triangle, which both decks share. Run side by side on the same circuit, deep_dip_300 took 208 s at ss_cold and 168 s at tt and 70 C against 237 and 181 s for the old deck, and the six runs took 16.5 CPU minutes in all, at a load average of 5 to 8 on the 8 cores.
- Result: 0 releases in every rest of the three decks at ss_cold and at tt and 70 C, and every release on the climb within 0.1 mV of the threshold (signoff sim, extracted core).


## Hold released near the falling threshold at ss

- Seen in: design review R25 (the function deck's 1 ms ramp), then benches/hold_release.sp, which powers up in 10 us, 100 us, 1 ms and 10 ms and takes the highest supply at which hold falls below half the supply. Against the falling threshold of the same deck the margin was +24.3 mV at ss_cold (0.9625 V on the 1 ms ramp), -20.0 mV at ss and 70 C (1.0195 V on the 100 us ramp), +87.0 mV at tt, +84.7 mV at tt and 70 C and +140.3 mV at ff_hot (signoff sim, schematic, before the change below).
- Cause: hsense runs on the zero-VGS leakage of xhsink, 27 pA at ss and 0 C and about 1 nA at ss and 70 C. The 30 fF of xhcap and the gates on hsense lag any ramp of 30 us to 1 ms by up to 100 mV at ss, while the release on a slow ramp was already 0.87 to 0.92 V there. The trip of the first inverter on hsense moved from 0.25 V at ss and 0 C to 0.10 V at ff_hot, so the release also spread with process.
- Tried, on a deck of the hold alone with 1 us to 10 ms ramps at ss, tt and ff at 0 and 70 C: a 2u sink lowered every release by about 40 mV (0.966 V at ss and 70 C on a 100 us ramp) and cut the crowbar from 22 to 17.8 nA, but left the fast edges as they were. Five or six pull-up devices in place of four cut the crowbar to 12 to 14.5 nA, but their gates lift hsense with a fast edge, and the hold let go at 0.35 to 0.6 V at ff_hot and at tt on 10 and 30 us ramps.
- Tried: the pull-up gated from hd2 alone, 2 to 6 nA at tt, which gives a release of 0.70 to 0.80 V on a slow ramp at every corner. At ss and 0 C it carries well under 1 nA, so holdx cannot follow a 10 to 100 us ramp. Without xhup the hold did not assert at all on those ramps, and with it the release moved to 1.05 to 1.14 V.
- Fix: the weak pull-up gated from hd2 stays on, and a strong one (0.15u/1u from hsense behind 20 um of always-on PMOS, about 90 nA at tt) is enabled while rcap is low, that is from the hold until the ready timer has run. The strong pull-up sets the release and lets holdx follow a fast edge without a large xhup, so xhcap and xhup shrink to 3.4 and 9.4 fF. The diodes are 1u/2u and the sink 2.3u/1u. The margin is now +42.3 mV at ss_cold (0.9445 V, 100 us ramp), +39.8 mV at ss and 70 C (0.9597 V, 10 us ramp), +105.0 mV at tt, +123.8 mV at tt and 70 C and +208.4 mV at ff_hot, and the release lies within 0.73 to 0.96 V over the four ramps at those five conditions (signoff sim, schematic). On a 1 us power-up edge the hold is asserted at 0.6 V at ss_cold, tt, ff_hot and ff at 0 C and lets go at 0.84 to 1.07 V, with rst_n low until the timers end (scratch runs of the whole circuit). function has no error at tt, ss_cold and ff_hot at their own temperatures and at 70 C, powerup_100us is met by 51.7 to 82.7 mV and powerup_10ms by 0.88 to 1.96 mV at the three corners.
- Hazard: with only the weak pull-up left, the hold asserts again at 0.58 to 0.66 V on a falling supply (the hold alone, DC), where it used to at 0.70 to 0.92 V. It then resets rcap, which enables the strong pull-up again, so the next release comes at the strong pull-up's level. The strong pull-up only adds to the weak one, so the release can never lie below the assert level.

## Hold's enable stopped a run at ss and 70 C

- Seen in: the CI run of commit 305cd21 (clean clone, `bash .ci/run`), whose only failure was hold_release_margin at ss_cold and 70 C: the 1 ms ramp stopped with "timestep too small" at 0.42 ms, at 0.479 V, on the npn13G2 of the divider. A scratch copy of that run with more nodes saved showed holdx at 0.15 V and hold low up to 0.47 V, rcap charged to 0.20 V by the mirror's leakage at 70 C, and hold then switching in one step of about 1 us as it reset rcap, which turned the strong pull-up on harder.
- Cause: the strong pull-up was enabled by rcap low. At 70 C the ready timer's mirror charges rcap with the supply while the hold is not yet asserted, so the enable was only half on below 0.5 V, and hold, rcap and the pull-up closed a regenerative loop that switched at once.
- Fix: the strong pull-up is enabled by pd low and wdone low (xhe1 and xhe2 in series, 0.15u/0.5u each). wdone is low from the start of every power-up, while the hold or the comparator holds the wake-up timer and until it has run, so the pull-up is on from the first tenths of a volt and off at rest and in power-down. hold_release now finishes at ss and 70 C with +41.0 mV (0.9583 V, 10 us ramp), and gives +43.5 mV at ss_cold, +106.3 mV at tt, +124.9 mV at tt and 70 C and +209.5 mV at ff_hot; the releases lie within 0.730 to 0.958 V over the four ramps at those five conditions. function (tt, ss_cold, ff_hot, each also at 70 C), dip, wakeup, plateau and deep_dip_150 at ss_cold, idd at tt, cs_drag at ss_cold and both power-up rows at ff_hot finished with their rows met and their figures as before to the last digit printed (signoff sim, extracted core).
- Hazard: below the falling threshold the comparator holds the wake-up timer, so the strong pull-up is on and the hold asserts again at the strong pull-up's level, 0.805 V at ss_cold on a 0.1 V/ms fall, where the weak pull-up alone asserted it at 0.58 to 0.66 V (a scratch copy of the cs_drag run with hold saved; it let go at 0.824 V on the way back up). A dip below that level restarts the ready timer. The function deck's dip to 0.9 V does not assert it at any of the three corners (hold below 0.005 vdd).

## Reference alone with the comparator as its load

- Seen in: benches/ref_line_alone.sp with the stand-in gate replaced by the extracted ramis_cmp and its inp on an rhigh string at the tap's ratio (0.2 of the supply). tt and ff_hot finished in 10 s, but at ss_cold the DC sweep fell back on gmin and source stepping at every point and took 4.5 minutes, also with a nodeset on vref and x (signoff sim).
- Cause: the sweep took the comparator through its own hysteresis near 1 V, where its positive feedback leaves the Newton iteration two solutions.
- Fix: inp on a string at 0.4 of the supply, above vref over the whole sweep, as in the macro above its threshold. ss_cold takes 38 s, and the line sensitivity is 2238, 1114 and 3291 ppm/V at tt, ss_cold and ff_hot (signoff sim, extracted reference and comparator).

## Power-down current of the hold

- Seen in: the idd bench, 52.7 nA in power-down at tt, 31 nA of it in ramis_out, mostly the crowbar of the first hold inverter while hsense rests at 0.54 V (about 19 nA), against an aim of 42 nA.
- Fix: the hold of the entry above, whose weak pull-up sees two diode drops rather than three and so is barely on at rest. The hold alone draws 3.3 nA at tt where it drew 22 nA (DC, 1.2 V), and idd gives 33.9 nA in power-down and 219.5 nA active at tt (signoff sim, schematic). The earlier attempt with a zero-VGS pull-up is in the entry on the hold detector without crowbar current.

## Wake-up timer

- Seen in: the wakeup bench at ss_cold, reset valid 17.2 us after pd release, of which the comparator's decision took 6.6 us and the timer, counted from that decision, 10.6 us, against an aim of 14 us.
- Tried: xwcap at 69 fF (6.8 um square) in place of 108 fF gave 14.27 us at ss_cold and 9.34 us at tt. The timer shrank only to 0.72 of its length, because the two 0.15u/10u gates of the detecting inverter add about 20 fF to wcap.
- Fix: 63 fF (6.5 um square). Wake-up is 13.81 us at ss_cold (decision 6.83 us, timer 7.00 us), 9.06 us at tt and 5.63 us at ff_hot, with no wrong release at 0.9 V or 20 mV below the falling threshold (signoff sim, schematic). The timer is also the last delay before each release, so the margins that rest on it shrink: powerup_10ms at ff_hot is +0.79 mV against +0.88 mV, and deep_dip_450 at tt and 70 C +4.09 mV.

## Single-level input after the comparator

- Seen in: the third design review (R21 and R24). The specification asks for a Schmitt output stage, and a cmp trace that lingers 40 us at half the supply with ±0.12 vdd of 125 kHz ripple switches a single-level input on every ripple crossing, while the stability figure counted only cmp, inside a 0.3/0.7 band, and saw nothing.
- Measurement: cmp_stability now also saves okraw and rst_n and counts their edges at vdd/2, and extra_edges is the largest excess over the crossings of the three. Any of them with fewer edges than crossings fails the run. At tt, ss_cold and ff_hot each of the three makes exactly 2 edges (signoff run, schematic of ramis_out, extracted core).
- Case of the old circuit: on the new rippled triangle (output_ripple, 30 mV peak to peak of 200 kHz on a 0.2 V/ms triangle) the single-level inverter gave one assert and one release at tt and ss_cold (signoff sim), because the divider's tap switches with okraw and keeps the whole loop regenerative.
- Check of the step cap first: tests/cases/timestep_trip_tt70.sp, the case of the old Schmitt trigger that stops after 20.6 us with its own 2 us step cap, runs its whole 0.2 ms with the 0.5 us cap (17 s).
- Attempt 1: the old feedback pair back on stacks of 0.15u/4u PMOS and 0.15u/12u NMOS, with feedback of 0.15u/2u (PMOS) and 0.15u/1u (NMOS), for levels of 0.70 to 0.74 and 0.26 to 0.30 of vdd above 1 V. trip at tt, ss_cold, ff_hot and tt at 70 C, and function, detect, wakeup, cmp_stability and ripple at the three corners all finished with their rows met (19 runs, signoff sim). But wakeup_time at ss_cold rose from 17.23 to 18.98 us and fast_detection from 1.64 to 1.92 us. The 4.8 um2 of stack gate on cmp slowed the comparator's output (0.35 vdd came 0.28 us later), and cmp then had to climb to about 0.72 vdd. Not kept.
- Attempt 2, kept: stacks of 0.15u/2u PMOS and 0.15u/6u NMOS, 2.4 um2 of gate on cmp, and 0.15u/1u feedback on both sides. On the cell alone with cmp ramped over 1 ms each way (scratch deck, bias from a 10 nA PMOS diode) the levels are 770 to 772 and 318 to 322 mV at ss and 1.14 V, 831 to 832 and 343 to 348 mV at tt and 1.2 V, and 890 to 893 and 373 to 381 mV at ff and 1.26 V, over 0 to 70 C, and 0.57 to 0.62 and 0.26 to 0.28 of vdd at 0.6 V. With cmp at half the supply the feedback path draws 0.38 to 1.21 uA above 1 V and 14 to 172 nA at 0.6 V, and nothing with cmp at either rail. The whole configuration (signoff run, 91 runs, 30 mismatch samples of trip included) ends SIGNOFF OPEN with only model_agreement open and no run stopped, in 97.5 CPU minutes. wakeup_time at ss_cold is 18.24 us against 17.23 us without the pair, and fast_detection 1.77 us against 1.64 us (worst 2.09 us, at tt). The supply current at tt is 239.4 nA active and 52.69 nA in power-down, as before. cmp_alone, loaded by the new stage, gives 0 extra edges at the three corners with Gear order 2.
- Hazard left: the stage alone, with an ideal ramp on cmp over the three process corners and ss and ff at the other temperature end, 0.6 to 1.26 V and sixteen ramp times from 10 us to 1 ms (320 runs a variant), still stopped 1 run with the kept sizes and 2 with those of attempt 1 with "timestep too small" at sp as cmp passed a level on a long step. The pair of the first circuit stopped 4 of 120 such runs, and 10 fF on sp and sn did not remove the stops (1 of 320). With cmp driven by a copy of the comparator's second stage none of 320 runs stopped, because cmp speeds up through the levels and the steps there are short. The whole-circuit decks drive the stage from the comparator.

## Comparator noise point on the wrong branch

- Seen in: the model bench at ff_hot, where the `.noise` operating point of the comparator came out with out at 0.011 V, while the DC sweep it was taken from had out at 0.870 V on the high branch.
- Cause: the comparator's own 2 to 3 mV of input hysteresis makes it bistable inside that band, and the point with the highest gain on the high branch lies inside it. A nodeset of every node from the sweep still let ngspice settle on the low branch at ff_hot, though it held at tt and ss_cold.
- Fix: out is held at the sweep's level through 1e12 H from a source. At DC this fixes the branch, and from 1 Hz up the inductor is an open circuit, so the noise and gain are those of the free comparator. The model fails if the hold carries more than 1 nA or the gain at 1 Hz is below 100.

## Extracted divider slowed every deck

- Seen in: the trip deck at tt with all five blocks extracted, 7.2 minutes a run against 51 s with the divider's schematic (signoff sim; 51 s in a copy of the same deck by hand at 27 C).
- Cause: Magic writes each of the divider's 138 rhigh strips as a device and each strip's body as a net of its own, joined to the rest by capacitors alone, 936 of the cell's 1176 fF. With the strips grouped into the schematic's pieces but the bodies left floating, the deck still ran past 4.5 minutes; with the floating nets removed, by their exact series combinations or dropped, it took 51 s. Magic's netlist also left out the npn13G2's selft=0, so the junction ran with self-heating, which stalls the model at nA.
- Tried: the floating nets replaced by their exact series combinations keep 238 fF, under the half of Magic's capacitance that signoff asks of a netlist given as extracted.
- Fix: tools/group_strings.py writes the strips back as the schematic's pieces, each body's capacitance half to each end of its own strip and each inner net's capacitance to its piece's ends by place, and gives the npn13G2 the schematic's selft. It keeps 1078 of Magic's 1176 fF. The body's share to the substrate, about 5 fF a strip, is counted twice, once by Magic and once in the kit's rhigh model. trip at tt gives 0.99651 V and 34.868 mV at 27 C as the deck with the divider's schematic and the other four blocks extracted gives 0.99661 V and 34.659 mV (signoff sim).
- Cost of the double count: the tap follows a fast supply step more slowly. fast_detection at ss_cold is 6.07 us with the grouped divider (the signoff run of the whole configuration), 2.81 us with Magic's divider as written, its floating nets replaced by their exact series combinations (the same deck by hand), and 2.13 us with the divider's schematic (signoff sim), against a limit of 10 us. The datasheet gives the 6.07 us. Removing the double count needs the substrate share of each body dropped, which leaves the netlist under signoff's half of Magic's capacitance; that check of the extraction against Magic's net by net is the design review's R32, listed as wire-loads-by-net in signoff/pending.

## Ready timer's leakage copy at the full supply

- Seen in: the fifth design review (R34): xrleak ran at 0.935 V of VDS, where DIBL made it 5 to 5.8 times an M3 unit of the reference, 87 nA of the macro's 467.5 nA in power-down at ff_hot.
- Fix, in ramis_out: a quarter-width copy of the reference's M3, M4 and M5 stack, whose cascodes hold its drain near 45 mV, with its source at vss, into a PMOS mirror that charges xrcap. With the hold and timer repairs of the entries below, the macro draws 351.3 nA in power-down at ff_hot and 1.2 V (453.4 nA at ba7c7fa, aim 350 nA) and 25.9 nA at tt (33.9 nA), and 678.5 nA active at ff_hot (796.2 nA); idd sweep of 0fd26c7, all five blocks extracted. The reference's own zero-VGS leakage, 256.9 nA at ff_hot (ref_start), is most of the rest.
- Attempt 1, 1 : 4 mirror and 42 fF: the timer, from the hold's fall to rdone's rise, ran 106 us in powerup_100us at ss_cold (schematic), shorter than reference_startup there (136.4 us).
- Attempt 2, 1 : 4 and 50 fF: 147 us in the same run on the schematic. On the extracted ramis_out it ran 469 us at ss_cold in out_hold (hold released at 90.8 us of the 100 us ramp, rdone at 559.7 us), on the copy's steady 18 pA (71 pA out of the mirror at 0.45 V, DC), and the whole-circuit trip deck at ss_cold and 0 C did not release rst_n before its falling leg at 0.5 ms.
- Attempt 3, 1 : 16: rdone had not risen 400 us after the ramp (out_hold at ss_cold, extracted, the output widened by hand).
- Attempt 4, 1 : 8 (xrmo 8u/4u) and 50 fF: 206 to 229 us from the hold's release at ss_cold, 10 to 13 us at tt and 0.8 to 0.9 us at ff_hot (out_hold, extracted). The ripple deck at ss_cold, which starts its triangle 0.32 ms after the start of its 100 us power-up, found rst_n not yet released; xrcap carries 34 fF of wiring in the drawn cell besides its MIM.
- Attempt 5, kept, 1 : 8 and 25 fF: 97 to 150 us from the hold's release at ss_cold, 7 to 8 us at tt and 0.5 to 0.6 us at ff_hot (out_hold, extracted, with the detecting inverter of the entry on the run that stopped as the ready timer ended), and the ripple and plateau decks at ss_cold release in time. The reference's own start from a 1 us edge is 136 us at ss_cold and 21.6 us at tt (ref_start); on the power-up ramps the reference runs from about 0.4 V, long before the hold lets go, and every power-up and dip row is met in the signoff run of the whole configuration.

## Hysteresis near its upper limit

- Seen in: the CI run of 4b5973b: hysteresis 40.4 to 46.3 mV over the corners and 40.5 to 44.0 mV over the mismatch samples, 3.7 mV from the 50 mV limit at ss_cold and 70 C. The aim is the middle of 20 to 50 mV, with at least 9 mV to either limit.
- Attempt 1, kept: the segment shrunk from two units to one unit and a 30 um strip (1.48 units, tools/write_divider.py), which moves k_low from 0.33913's two-unit value and leaves c and k_high as they were. The divider alone gives 22.5, 24.0 and 26.0 mV at tt and 0, 27 and 70 C (div_dc, DC), and the comparator's own input hysteresis and its delay on the 0.1 V/ms triangle add about 11 mV. The trip bench gives 32.7 to 37.5 mV over the three corners at 0, 27 and 70 C, 12.5 mV from the upper limit and 12.7 mV from the lower (signoff sim, all five blocks extracted).

## Low-supply hold released at low supply on slow ramps

- Seen in: out_hold, the deck of the design review's R31 (ramis_out with ramis_bias, the comparator input at "supply good" through 100 kOhm), on the schematic of 4b5973b at tt: rst_n rose at 0.19 V on the 10 ms ramp (and at 0.91 V on the 100 us ramp). tests/cases/out_hold_unasserted holds that run, and tests/test_measure.py expects the measurement to find that release and count it.
- Cause: the single 0.3u/2u pull-down's zero-VGS leakage (49 pA at tt and 1.69 nA at ff_hot, both at 0.2 V) beat the weak pull-up gated from hd2, so holdx lay low up to 0.15 to 0.44 V. The wake-up timer then ran, which turned the strong pull-up off, and the ready timer ended.
- Attempt 1: four 0.15u/10u in series for the weak pull-up, still gated from hd2: at ff and 70 C it never asserted the hold again on a falling supply (DC).
- Fix: two diodes in place of three, the weak pull-up (four 0.15u/10u in series) gated from hsense, which gives it the full supply as VSG at low supply, and the pull-down as three 0.3u/0.13u in series, whose halo threshold keeps their leakage far below it. The entry below finishes the repair for fast ramps at ss_cold.

## Low-supply hold on fast ramps at ss_cold

- Seen in: hold_release at ss_cold with ramis_out extracted, after the repair above: the hold did not let go before the deck's stop (1.046 V at 0 C, 1.059 V at 70 C) on the 10 us ramp, nor on the 100 us ramp at 0 C, and let go at 0.978 V on the 1 ms ramp, 8 mV below the falling threshold (signoff sim). At 4b5973b the same row gave 41.0 mV.
- Cause: at ss_cold the diode stack and the sink run on tenths of a nA, so hsense lags the supply on ramps of up to 1 ms, and the short pull-downs need about half the supply on hsense to outrun the strong pull-up, whose current grows with the supply about as fast as hsense does.
- Tried, each on a copy of the extracted netlist (hold_release at ss_cold and 0 C on the 10 and 100 us ramps, and out_hold at ff_hot): wider short pull-downs (three 1u or 2u/0.13u, two 1u/0.13u) let go at 1.02 to 1.03 V on 10 us. Longer ones (a single 0.3u/2u, two 0.3u/1u, two 1u/0.5u, two or three 0.3u/0.5u) let go at 0.52 to 0.78 V at ss_cold, but let rst_n of the cell alone rise at 0.22 to 0.59 V on the 10 ms ramp at ff_hot. The weak pull-up gated from hd1, or as two 0.15u/5u, changed nothing at ss_cold, nor did 3.4 to 6.8 fF from vdd to hsense. The diode stack and sink at eight times the current (8u/2u diodes, 18.4u of sink) with five 0.3u/0.25u pull-downs and 40 fF from vdd to hsense let go at 0.74 to 0.93 V at ss_cold with rst_n at 0.685 V at ff_hot, but the stack drew 197 nA at ff_hot (DC).
- Fix: the diode stack and sink at twice the current (2u/2u diodes, two 2.3u/1u sinks), the three 0.3u/0.13u pull-downs, and xhkick, 40 fF from vdd to hsense, which makes hsense follow ramps of 10 us to 1 ms. In the signoff run of the whole configuration the hold lets go at 0.77 to 0.91 V at ss_cold and 0 C and at 0.82 to 0.93 V at 70 C (hold_release_margin 69.5 mV), and rst_n of the cell alone first rises at 0.700 V at ff_hot, 0.763 V at tt and 0.847 V at ss_cold on the 10 ms ramp (signoff run of the output stage's configuration). The hold's DC levels (the extracted cell, strong pull-up on) are assert from 0.10 to 0.15 V and release at 0.70 to 0.81 V over the corners and 0 to 70 C.

## Wake-up time of the drawn output stage

- Seen in: wakeup at ss_cold with all five blocks extracted: 20.53 us against the 20 us limit, of which the comparator took 11.6 us to cross the Schmitt input's level and the timer 8.5 us (signoff sim). wakeup_time was 14.8 us at 4b5973b and 13.6 us on the schematic with the 54 fF timer capacitor.
- Cause: in the drawn ramis_out, wcap carries 37 fF of wiring beside its 54 fF MIM, and cmp carried 30 fF, most of it on its trunk down to the cell's lower edge. The extracted ramis_bias also starts in 4.40 us at ss_cold where its schematic started in 3.17 us (bias_start).
- Attempt 1: cmp's port at the upper edge, next to the Schmitt input's band: 19 fF on cmp and 20.03 us.
- Attempt 2, kept: the timer's source 2u/4u in place of 1u/4u, and xwcap 40 fF: 15.5 us at ss_cold (signoff sim), against an aim of 14 us. The comparator's decision after power-down, 11.6 us at ss_cold, takes the rest.

## Run stopped as the ready timer ended

- Seen in: the signoff run of the whole configuration after the hold and timer repairs above: deep_dip_150 at ss_cold stopped at 3.828 ms with "timestep too small", named at the divider's npn13G2, the only run of that signoff run to stop.
- Found: a copy of the deck saving every node shows the ready timer ending 0.2 ms after the third dip's recovery: rcap at 0.374 V rising on tens of pA, rdn falling through the NOR's threshold (0.70 to 0.61 V over the last 2 us), rdone leaving 0 V. The 0.15u/10u detecting inverter's output crossed the NOR's high-gain region slowly, with little capacitance of its own, the kind of event the entry on the NaN at the Schmitt flip describes.
- Tried, each on a copy of the extracted netlist: 10 fF on rdn, and the inverter at 0.15u/4u. Both runs finish with 0 releases and the same release levels within 0.1 mV.
- Fix: the inverter at 0.15u/4u, which needs no new net in the drawn cell. The signoff run that followed is the one the README gives.


## Figures moved by the drawn blocks

Compared with the CI run of 4b5973b, where ramis_bias, ramis_div and ramis_out were simulated from their schematics, these figures moved by more than a tenth of their margin in the signoff run of the whole configuration at 0fd26c7 (all five blocks extracted):
- hysteresis and hold_release_margin moved by design (entries on the hysteresis near its upper limit and on the low-supply hold on fast ramps); fast_detection (2.24 us at tt to 6.07 us at ss_cold) and wakeup_time (14.8 to 15.4 us) are explained in the entries on the extracted divider and on the wake-up time.
- supply_current_pd at tt, 33.9 to 25.9 nA: the ready timer's leakage copy at the reference's drain voltage (R34).
- bias_startup at ss_cold, 3.17 to 4.40 us: ramis_bias alone, extracted, gives the same 4.40 us (its own configuration), so the drawn cell is the cause; we have not traced which of its 419 fF of wiring sets it.
- reference_kick at ss_cold, 8.80 to 10.65 mV: the same deck gives 10.12 mV with the divider's schematic and 10.34 mV with ramis_out's schematic (signoff sim), so neither block alone accounts for the change; not traced further.
