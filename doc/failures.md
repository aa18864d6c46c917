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

- Seen in: most whole-circuit benches at tt, always with "trouble with node vdd", at times that moved with any small change of the netlist.
- Causes found: the 0 V ammeter in series with the macro supply, and the first hold inverter supplied from the diode stack. Replacing either changed where the run stopped. Replacing every rhigh by an ideal resistor also cleared the runs, so the r3_cmc resistor model takes part.
- Fix: the supply current is read at the source, the hold inverter is supplied from vdd, and the runs use `method=gear reltol=1e-5 cshunt=1e-16 rshunt=1e14`. The shunts add 0.1 fF and 1e14 ohm at every node, far below the junction and wire loads and the leakage currents of the design.
