# Design failures

Each entry is a failure met while building the first complete circuit, with its cause and the fix or the state it was left in. Figures are from the schematic unless an entry says otherwise.

## Reference temperature drift is PTAT

- Seen in: `make vth-sweep` and benches/ref_line.sp at 0, 27 and 70 C.
- Cause: in this kit the short device has the smaller threshold slope (about -0.80 mV/C at 0.13 um against -0.92 mV/C from 0.35 um up). Vth1 - Vth2 of a short M1 and a long M2 is therefore PTAT, as is the UT ln term. Zero TC needs an aspect ratio below 1, which leaves vref at 45 to 95 mV with 20 % to 35 % corner spread.
- State: attempt 1 of the falling_threshold row at 0 and 70 C. We took the pair with the lowest TC of those within ±2.5 % corner spread (M1 0.3u/0.13u strips, M2 0.15u/0.5u fingers). vref moves from 196 to 230 mV over 0 to 70 C at tt (about +2300 ppm/C), so the trip point moves by about ±8 %, which is more than the ±70 mV window. The row stays pending.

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
- State: open. In the whole run with these settings, 9 of 74 runs still stop (tt at 70 C for trip and function, 6 mismatch samples of trip, powerup_10ms at ff_hot). The rows that they feed are pending. The next step is to find the device whose evaluation breaks, with the failing runs kept as cases.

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
