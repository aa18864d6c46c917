# ramis_ref voltage reference

## Design

The reference is the multi-self-cascoded NMOS circuit of "A Multi-Self-Cascoded Voltage Reference with 2.73-ppm/V Line Sensitivity and 20.1-ppm/C Temperature Coefficient at 0.45-V Supply" (Gagliardi et al., MWSCAS 2025, Sections II and III), built from sg13_lv_nmos only with every bulk at vss.

- M1 (gate x, drain vref, source vss) and the diode-connected M2 (x to vref) form the stacked pair, so vref = (Vth1 - Vth2)/n + UT ln((W2/L2)/(W1/L1)).
- M3 (gate and source at x) supplies the current as zero-Vgs leakage.
- M4 (drain vdd, gate x, source at the top of M3) cascodes M3. Its width is 4.2 times that of M3, so it runs at about -50 mV Vgs and holds M3 at about 50 mV Vds.
- A start-up branch (mu, mn, ms, ck) drives x while the pair is down.

We kept the M4 connection given in Section II. In simulation at tt, removing M4 raises the line sensitivity from 5000 to 19500 ppm/V, so the second cascode does act. It gives less than the paper because M3 sits only about 2 UT into saturation.

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 0.6 V to 1.26 V |
| vss | ground | bulk of every device |
| vref | output | about 210 mV at tt, no added capacitor |

| Device | Size | Reason |
|---|---|---|
| M1 | 4 x 0.3u/0.13u | short channel for the largest threshold, IC below 0.1 at ff_hot (estimated 0.03) |
| M2 | 24 x 1.5u/0.5u, ng=10 | 0.15 um fingers, so the width term cancels most of the corner shift of M1 |
| M3 | 11 x 10u/2u | 0.5 nA at ss, 0 C |
| M4 | 46 x 10u/2u | cascode of M3 |
| mu, mn | 2.5u/2u, 0.3u/0.13u | kick threshold about 75 mV below the final x |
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

## Results

The benches are benches/ref_line.sp (DC sweep of the supply) and benches/ref_start.sp (0 to vdd step with a 1 us edge). The table below comes from the first version of these benches, loaded by a 4u/10u sg13_lv_pmos gate whose source and bulk come from a rhigh divider, run with signoff on the schematic without mismatch. The vref values are at vdd = 1.2 V.

| Corner | vref 0 C (mV) | vref 27 C (mV) | vref 70 C (mV) | LS at corner temperature (ppm/V) | settle (us) | idd (nA) |
|---|---|---|---|---|---|---|
| tt | 196.1 | 209.8 | 229.9 | 5053 | 10.4 | 11.0 |
| ss (ss_cold at 0 C) | 194.4 | 207.4 | 226.7 | 4904 | 72.1 | 0.59 |
| ff (ff_hot at 70 C) | 203.2 | 215.4 | 233.8 | 8270 | 1.8 | 203 |

- At tt the line sensitivity is 8372 ppm/V at 0 C and 4355 ppm/V at 70 C. For ss it is 2354 ppm/V at 27 C and 1838 ppm/V at 70 C, and for ff it is 15384 ppm/V at 0 C and 9990 ppm/V at 27 C.
- The transient final values agree with the DC sweep at each corner to within 0.1 mV.
- At the same temperature, ff sits +2.7 % above tt at 27 C and +3.6 % at 0 C, which is more than the sweep predicted. ss stays within -1.4 %.
- Both benches now load vref with ramis_cmp itself, biased by ramis_bias and fed by ramis_div, and run on the extracted reference and comparator. The line sensitivity is then 4219, 2836 and 7834 ppm/V at tt, ss_cold and ff_hot, and the start-up takes 10.8, 74.9 and 1.7 us (signoff sim of ref_line and ref_start at the three corners). The drawn reference alone, with the stand-in gate, gives 4396 to 7911 ppm/V in signoff/ramis_ref.toml.
- The capacitance at vref is 0.27 pF above 1 MHz at tt. This comes from an AC test of the cell and the load outside the benches. Of that, 0.245 pF is the load gate and 0.03 pF belongs to the cell. Below 1 kHz the node looks like 0.72 pF, because x is seen through M2.

## Threshold

The reference is PTAT in this kit, so the divider adds a CTAT term. An npn13G2 (Nx=1, self-heating off) heads a leg of 26 rhigh units, and a plain leg of 94 units runs beside it from the head switch. Both legs meet at the top of the hysteresis segment, and the bottom leg takes the tap to vss. The top of the string therefore acts as a source of vdd - c Vbe behind the parallel resistance of the two legs, and

V_fall = c Vbe + vref / k_high and V_rise = c Vbe + vref / k_low,

with c = 94 / (26 + 94) = 0.783, k_high = 0.380 while ok is high and k_low = 0.358 while the hysteresis segment is in the string. The unit counts are arguments of `tools/write_divider.py`, which writes `cells/ramis_div.spice`. Vbe falls by about 1.6 mV/C, so c Vbe falls by 1.3 mV/C, and vref/k_high rises by about as much (vref gains about 0.49 mV/C). The gain on vref errors (mismatch, corner spread, kicks) is 1/k_high = 2.6, against 4.8 for a plain divider. Only the vref/k part scales with the segment, so the hysteresis is about vref (1/k_low - 1/k_high), 31 to 38 mV. The comparator adds 2 to 3 mV of hysteresis of its own at its input, on the rising trip only, so V_rise sits 7 to 9 mV higher and the trip bench gives 41 to 47 mV of hysteresis at the three corners on the extracted core.

The plot shows the reference and divider alone at DC (benches/div_dc.sp, schematic), at the three process corners from 0 to 70 C. It was made by `make vfall-plot`, which runs that bench through `signoff sim` and writes doc/vfall_temp.png.

![Thresholds against temperature](vfall_temp.png)

| Corner | falling threshold, 0 to 70 C (V) |
|---|---|
| tt | 1.002 to 1.009 |
| ss | 0.999 to 1.003 |
| ff | 1.021 to 1.023 |

The whole-circuit trip bench gives 0.996 to 1.023 V over the same corners at 0, 27 and 70 C, and 0.948 to 1.069 V with σ 23.5 mV over 30 mismatch samples at tt (schematic, the whole run of signoff/ramis.toml). Most of that σ is the reference's M1 of 0.16 um2, for which an earlier mismatch run of the reference gave σ(vref) 8.3 mV.

## Start-up

The start-up senses x rather than vref. On a 1 us supply edge the load gate couples vref to about 440 mV, more than twice its final value. A start-up sensed at vref then switches off at once, and at ss_cold vref needed 250 us to come back down through M1. mn is one M1 strip on x, and mu is a zero-Vgs copy of M3 at 1/44 of its width. kick is therefore sized to release when x is within about 75 mV of its final value, and this tracks the corners. From there M1 pulls vref down quickly. The ms leakage at about -0.29 V Vgs was not simulated. It is estimated at well below 1 % of the M3 current.

## Open problems

- The TC of about +2300 ppm/C moves vref by 34 mV from 0 to 70 C. The junction leg of the divider cancels it in the threshold (section Threshold), but vref itself stays PTAT.
- The LS goal of 2000 ppm/V at tt is missed (5053 ppm/V), and ff at 0 C exceeds 10000 ppm/V. vref moves about 11 mV per e-fold of current, because the subthreshold slope of the 0.13 um M1 is poorer than that of M2. M3 has only about 50 mV of Vds.
- σ(vref) is about 8 mV, so the threshold's σ is 23.5 mV. A larger pair (doc/failures.md) cut σ(vref) to 3.2 mV but broke the line sensitivity at ff_hot.
