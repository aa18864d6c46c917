# ramis_ref voltage reference

## Design

The reference is the multi-self-cascoded NMOS circuit of "A Multi-Self-Cascoded Voltage Reference with 2.73-ppm/V Line Sensitivity and 20.1-ppm/C Temperature Coefficient at 0.45-V Supply" (Gagliardi et al., MWSCAS 2025, Sections II and III), built from sg13_lv_nmos only with every bulk at vss.

- M1 (gate x, drain vref, source vss) and the diode-connected M2 (x to vref) form the stacked pair, so vref = (Vth1 - Vth2)/n + UT ln((W2/L2)/(W1/L1)). M1 is two halves in series (M1a from vref to w, M1b from w to vss) with a common gate.
- M3 (gate and source at x) supplies the current as zero-Vgs leakage.
- M4 (gate x, source at y, the top of M3) cascodes M3. Its width is 4.3 times that of M3, so it runs at about -45 mV Vgs and holds M3 at about 45 mV Vds.
- M5 (drain vdd, gate y, source z, the drain of M4) cascodes M4 in the same way.
- A start-up branch (mu, mn, ms, ck) drives x while the pair is down.

We kept the M4 connection given in Section II. In simulation at tt, removing M4 raises the line sensitivity from 5000 to 19500 ppm/V, so the second cascode does act. It gives less than the paper because M3 sits only about 2 UT into saturation.

M5 was added for the larger pair (section Larger pair). With M4 alone, the gate-drain overlap current of M4 flows from vdd straight into x and adds to the pair current. With M5 above it, the drain of M4 sits about 45 mV above y, and the overlap current of M5 lands on y, where M3 sets the current. On the 4-strip pair, M5 alone cut the line sensitivity from 5053 to 1756 ppm/V at tt and from 8270 to 2497 ppm/V at ff_hot (scratch DC runs).

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 0.6 V to 1.26 V |
| vss | ground | bulk of every device |
| vref | output | about 200 mV at tt, no added capacitor |

| Device | Size | Reason |
|---|---|---|
| M1a, M1b | 8 x 1.2u/0.13u each, in series | short channel for the largest threshold, 1.87 um2 of gate for σ(vref) of 2.4 mV |
| M2 | 22 x 9u/0.5u, ng=60 | 0.15 um fingers, so the width term cancels most of the corner shift of M1 |
| M3 | 14 x 10u/2u | 0.77 nA at ss, 0 C, and 14 nA at tt |
| M4 | 60 x 10u/2u | cascode of M3 |
| M5 | 60 x 10u/2u | cascode of M4, takes its overlap current off x |
| mu, mn | 2.5u/2u, 0.3u/0.18u | kick threshold below the final x |
| ms | 0.15u/10u | start-up current, negative Vgs once running |
| ck | cap_cmim 10u x 10u | lifts the kick node on a fast supply edge |

## Choice of M1 and M2

The pair was chosen with `python3 tools/vth_sweep.py` (make target `vth-sweep`). It runs ngspice on sg13_lv_nmos at tt, ss and ff and at 0, 27 and 70 C. Vth is taken by the constant-current method at 100 nA x W/L with Vds = 0.6 V. Candidate pairs are biased at 10 nA at tt, 27 C, scaled at every corner and temperature by the zero-Vgs leakage of a 1 um long device. The run takes about 4 minutes on 2 cores and writes doc/vth_sweep.png and build/vth_sweep/vth_sweep.txt. The plot below is from that run.

![Vth, leakage and chosen pair](vth_sweep.png)

The kit scales the barrier length term by 1.34 at ss and 0.66 at ff, so short devices move more with process than long ones. The width term moves narrow devices further still. A short, moderately narrow M1 against a long, very narrow M2 therefore tracks over process.

| M1 strip | M2 strip | (W2/L2)/(W1/L1) at 200 mV | worst shift from tt, 0 to 70 C | TC at tt (ppm/C) |
|---|---|---|---|---|
| 0.3u/0.13u | 0.15u/0.35u | 18.2 | +1.62 % | +2544 |
| 0.3u/0.13u | 0.15u/0.25u | 53.6 | +1.72 % | +2691 |
| 0.3u/0.13u | 0.15u/0.5u | 7.97 | +2.16 % | +2371 |
| 0.3u/0.13u | 0.15u/0.7u | 3.97 | +2.75 % | +2262 |
| 1u/0.13u | 0.15u/2u | 1.71 | +3.02 % | +2045 |

Three pairs stay within +-2.5 %. Of those we took the one with the lowest temperature coefficient, with M2 at 0.5 um.

Note that the halo effect in this kit does not give a CTAT threshold difference. dVth/dT is -0.80 mV/C at 0.13 um and about -0.92 mV/C from 0.35 um up, so Vth1 - Vth2 is itself PTAT. Zero TC needs an aspect ratio below 1, and that leaves vref between 45 and 95 mV with a corner spread of 20 % to 35 %. At 200 mV every pair has a TC of +1900 to +2700 ppm/C.

## Larger pair

The sweep above chose the strip shapes for a 4-strip M1 of 0.16 um2, which gave σ(vref) 8.3 mV. Nearly all of it is the threshold mismatch of M1, about 3.5 mV um over the square root of its gate area. Growing M1 in parallel lowers its current density, because the current is fixed by M3 and the budget. vref then falls by about n UT per e-fold of M1 width, and the ff and ss shifts change sign. Note that the threshold's error follows σ(vref)/vref, since the divider scales vref/k to a fixed share of the threshold, so a lower vref gives back part of the gain.

Putting two M1 halves in series doubles the gate area at the same W/L. In weak inversion the stack acts as one device of twice the length at the threshold of the short strip, so the current density, vref and the corner tracking stay close to those of the parallel pair. The table gives scratch DC runs of the cell at the signoff corners with M5 in place and 30 mismatch samples at tt. The spread is the worst shift from tt at the same temperature, 0 to 70 C, for ss and ff.

| M1 | M2 | vref at tt (mV) | σ(vref) (mV) | worst spread | LS at ff_hot (ppm/V) |
|---|---|---|---|---|---|
| 17 x 0.6u/0.13u | 20 x 9u/0.5u | 175.4 | 3.24 | -3.6 % | 3839 |
| 40 x 0.3u/0.13u | 30 x 9u/0.5u | 177.9 | 2.81 | -8.3 % | 4415 |
| 8 x 0.6u/0.13u, three in series | 8 x 9u/0.5u | 222.1 | 3.15 | +3.8 % | 2766 |
| 8 x 1.2u/0.13u, two in series | 20 x 9u/0.5u | 198.2 | 2.43 | -1.6 % | 3544 |

We took the last one with M2 at 22 units, so that M2 fills eleven rows of the layout with M1 in the middle row.

## Results

The benches are benches/ref_line.sp (DC sweep of the supply) and benches/ref_start.sp (0 to vdd step with a 1 us edge). The table below comes from the first version of these benches, loaded by a 4u/10u sg13_lv_pmos gate whose source and bulk come from a rhigh divider, run with signoff on the schematic without mismatch. The vref values are at vdd = 1.2 V.

| Corner | vref 0 C (mV) | vref 27 C (mV) | vref 70 C (mV) | LS at corner temperature (ppm/V) | settle (us) | idd (nA) |
|---|---|---|---|---|---|---|
| tt | 187.4 | 199.7 | 216.7 | 2820 | 17.9 | 14.3 |
| ss (ss_cold at 0 C) | 186.1 | 199.4 | 218.3 | 2804 | 114.6 | 0.77 |
| ff (ff_hot at 70 C) | 187.4 | 197.8 | 212.6 | 3515 | 2.2 | 257 |

- At tt the line sensitivity is 4769 ppm/V at 0 C and 2396 ppm/V at 70 C. For ss it is 1263 ppm/V at 27 C and 1065 ppm/V at 70 C, and for ff it is 7205 ppm/V at 0 C and 4457 ppm/V at 27 C.
- On the extracted layout (signoff/ramis_ref.toml) the line sensitivity is 2570, 3409 and 3377 ppm/V at tt, ss_cold and ff_hot.
- The transient final values agree with the DC sweep at each corner to within 0.1 mV.
- At the same temperature, ff sits -1.9 % below tt at 70 C and ss stays within -0.7 % to +0.7 %.
- Over 30 mismatch samples at tt, σ(vref) is 2.43 mV (192.6 to 202.9 mV), against 8.34 mV for the 4-strip pair.
- Both benches now load vref with ramis_cmp itself, biased by ramis_bias and fed by ramis_div, in signoff/ramis.toml, and the drawn reference alone in signoff/ramis_ref.toml is loaded by the extracted ramis_cmp, with a diode fixture for its bias and an rhigh string for its other input.
- The capacitance at vref was 0.27 pF above 1 MHz at tt for the 4-strip pair, of which 0.245 pF is the load gate (an AC test of the cell and the load outside the benches). It was not measured again for the present pair, whose M2 has 5.5 times the gate area.

## Threshold

The reference is PTAT in this kit, so the divider adds a CTAT term. An npn13G2 (Nx=1, self-heating off) heads a leg of 30 rhigh units, and a plain leg of 91 units runs beside it from the head switch. Both legs meet at the top of the hysteresis segment, and the bottom leg takes the tap to vss. The top of the string therefore acts as a source of vdd - c Vbe behind the parallel resistance of the two legs, and

V_fall = c Vbe + vref / k_high and V_rise = c Vbe + vref / k_low,

with c = 91 / (30 + 91) = 0.752, k_high = 0.354 while ok is high and k_low = 0.334 while the hysteresis segment is in the string. The unit counts are arguments of `tools/write_divider.py`, which writes `cells/ramis_div.spice`. Vbe falls by about 1.6 mV/C, so c Vbe falls by 1.2 mV/C, and vref/k_high rises by about as much (vref gains about 0.42 mV/C). The gain on vref errors (mismatch, corner spread, kicks) is 1/k_high = 2.8, against 4.8 for a plain divider. Only the vref/k part scales with the segment, so the hysteresis is about vref (1/k_low - 1/k_high), 30 to 35 mV. The comparator adds 2 to 3 mV of hysteresis of its own at its input, on the rising trip only, so V_rise sits 6 to 9 mV higher in the whole circuit.

The plot shows the reference and divider alone at DC (benches/div_dc.sp, schematic), at the three process corners from 0 to 70 C. It was made by `make vfall-plot`, which runs that bench through `signoff sim` and writes doc/vfall_temp.png.

![Thresholds against temperature](vfall_temp.png)

| Corner | falling threshold, 0 to 70 C (V) |
|---|---|
| tt | 0.995 to 0.999 |
| ss | 0.992 to 1.004 |
| ff | 0.987 to 0.995 |

In the CI run of commit ba7c7fa (extracted core) the whole-circuit trip bench gives 0.992 to 0.997 V at tt at 0, 27 and 70 C, and 0.973 to 1.011 V with σ 8.8 mV over 30 mismatch samples at tt. The hysteresis is 40.6 to 46.0 mV at tt and 40.5 to 44.0 mV over the samples, larger than the divider's share because the comparator adds its own hysteresis on the rising trip and the decision delay on the 0.1 V/ms ramp widens both. At ss_cold and ff_hot the falling threshold is 0.988 to 1.000 V at the same temperatures, with 40.4 to 46.3 mV of hysteresis.

## Mismatch

The split below comes from the div_dc sample decks that signoff writes, run again in ngspice with the kit's mm_ok=0 on every device of one block, so that the other block keeps its own draws. The comparator's offset comes from a DC sweep of ramis_cmp with ramis_bias at vdd = 1.0 V and inn = 0.2 V over 30 seeds, referred to the supply through 1/k_high. Apart from σ(vref), every figure is the σ of the falling threshold over 30 samples at tt.

| Source | 4-strip pair (mV) | present pair (mV) |
|---|---|---|
| reference, σ(vref) in ref_line | 8.34 | 2.43 |
| reference alone, at the threshold | 23.3 | 7.29 |
| divider alone | 2.17 | 2.23 |
| reference and divider (div_dc) | 23.4 | 7.89 |
| comparator offset, 1.24 mV at its input | 3.3 | 3.5 |
| whole circuit (trip) | 23.5 | 9.01 |

The reference's share at the threshold is about 1.06 times σ(vref)/k_high (2.8 times σ(vref) with the old divider, 3.0 times with the present one), because the string current and with it Vbe follow vref. The divider and the comparator together leave about 4.2 mV, so the reference must stay below about 9 mV at the threshold for the whole to meet 10 mV.

## Start-up

The start-up senses x rather than vref. On a 1 us supply edge the load gate couples vref to about 440 mV, more than twice its final value. A start-up sensed at vref then switches off at once, and at ss_cold vref needed 250 us to come back down through M1. mn is a 0.3u/0.18u device on x, and mu is a zero-Vgs copy of M3 at 1/56 of its width. kick is therefore sized to release when x is close to its final value, and this tracks the corners. From there M1 pulls vref down quickly. With the larger pair, an M1 strip of 0.13 um as mn released kick early and settling took 201 us at ss_cold. The longer mn keeps kick up until x is nearer its final value, and settling takes 115 us. The ms leakage at about -0.29 V Vgs was not simulated. It is estimated at well below 1 % of the M3 current.

## Open problems

- The TC of about +2100 ppm/C moves vref by 29 mV from 0 to 70 C. The junction leg of the divider cancels it in the threshold (section Threshold), but vref itself stays PTAT.
- The LS goal of 2000 ppm/V at tt is missed (2820 ppm/V), and ff at 0 C reaches 7205 ppm/V. vref moves about 11 mV per e-fold of current, because the subthreshold slope of the 0.13 um M1 is poorer than that of M2. M3 has only about 45 mV of Vds.
