# RAMIS datasheet

RAMIS is a brown-out and power-on-reset hard macro for a 1.2 V core supply on IHP SG13G2. It holds `rst_n` low while the supply is below its falling threshold of 1.00 V, during power-up and during power-down, and releases it once the supply has passed its rising threshold, 33 to 38 mV higher. The macro runs from the supply that it monitors and draws about 210 nA, with no external reference, bias or clock.

The threshold is formed by a divider that is headed by an npn13G2 junction and compared with a multi-self-cascoded NMOS reference, so V_fall = c Vbe + vref/k_high with c = 0.752 and k_high = 0.354. The reference is PTAT on this kit and the junction is CTAT, so the threshold moves by 12 mV at most over 0 to 70 C. The divider ratio switches with the comparator's decision, which sets the hysteresis.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | monitored 1.2 V core supply, also the macro's supply |
| vss | ground | |
| pd | input | power-down, active high, vdd logic levels |
| rst_n | output | reset, active low |

`rst_n` is low while vdd is below the falling threshold, from 0.6 V on a power-up until the supply has passed the rising threshold and both timers have run, while pd is high, and until the wake-up after pd has completed. Below about 0.6 V the output follows the hold pull-down and is not specified. The characterisation loads `rst_n` with 1 pF and a minimum sg13_lv inverter, drives `pd` through 1 kΩ with 10 ns edges, and feeds the supply through 10 Ω.

## Block diagram

```
 vdd ─┬──────────────┬───────────────┬───────────────┬──────────────────┐
      │              │               │               │                  │
  ramis_div      ramis_ref       ramis_bias      ramis_cmp          ramis_out
  npn13G2 and    MSC M1..M5,     beta multiplier PMOS-input,        Schmitt input,
  rhigh legs,    start-up        with start-up   2 stages, held     wake-up and ready
  head switch,                                   in power-down      timers, hold,
  hysteresis                                                        deep-dip detector
  segment
      │ vdiv         │ vref          │ pbias         │ cmp            │
      └─────────────►┴──────────────►┴──────────────►┘───────────────►│── rst_n
      ◄──────────────────────────── ok ─────────────────────────────── │
 pd ──────────── div, bias, cmp, out (the reference stays on) ─────────┘
```

| Block | Function |
|---|---|
| ramis_ref | NMOS multi-self-cascoded reference, about 200 mV and 14 nA at tt, with a start-up on its gate node; on in power-down |
| ramis_bias | weak-inversion beta multiplier with an rhigh resistor, about 10 nA a branch; off in power-down |
| ramis_div | npn13G2 leg beside a plain rhigh leg, bottom leg and a hysteresis segment shorted while `ok` is high, PMOS head switch; off in power-down |
| ramis_cmp | PMOS-input two-stage comparator with 2 to 3 mV of positive-feedback hysteresis; its common source is held in power-down |
| ramis_out | Schmitt input, wake-up timer, ready timer, low-supply hold, deep-dip detector, `rst_n` driver |

RAMIS contains no synthesised logic. The timers, the hold and the output gating are transistors in ramis_out, simulated in every whole-circuit run, so there is no RTL, no OpenROAD flow and no logic fault.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply, in regulation | 1.14 | 1.2 | 1.26 | V |
| Temperature | 0 | 27 | 70 | C |
| pd levels | vss | | vdd | |
| rst_n load | | 1 | | pF |

## Characteristics

Every row below is a row of the specification (marked S) or one of our own (O). Figures come from the CI run of commit 0fd26c7, `signoff run signoff/ramis.toml`, unless the source says otherwise. That run ended SIGNOFF PASS on the whole circuit and on each drawn block alone. In that run all five blocks are simulated from their extracted layouts ("extracted" below): ramis_ref with its fingers grouped as the schematic's instances, ramis_div with its rhigh strips grouped as the schematic's pieces and each strip's body capacitance to the substrate counted twice, and the other three as Magic writes them. Corners are tt (1.2 V, 27 C), ss_cold (1.14 V, 0 C) and ff_hot (1.26 V, 70 C), each at 0, 27 and 70 C for the threshold rows, and 30 mismatch samples at tt. The worst corner is where the figure lies nearest its limit, and the margin is the distance to that limit.

| | Row | Condition | Worst figure | Worst corner | Limit | Margin | Source |
|---|---|---|---|---|---|---|---|
| S | falling_threshold | 0.1 V/ms triangle, before trim | 0.988 V (range 0.988 to 1.000) | ss_cold, 0 C | 0.93 to 1.07 V | 58 mV | extracted |
| S | falling_threshold_mismatch | the same, 30 samples | 0.971 V (range 0.971 to 1.007, σ 9.1 mV) | tt, sample 19 | 0.93 to 1.07 V | 41 mV | extracted |
| S | hysteresis | rising less falling threshold | 32.7 mV (range 32.7 to 37.5) | ff_hot, 0 C | 20 to 50 mV | 12.5 mV | extracted |
| S | hysteresis_mismatch | the same, 30 samples | 33.6 mV (range 33.6 to 35.5) | tt, sample 19 | 20 to 50 mV | 13.6 mV | extracted |
| S | powerup_100us | 0 to vdd in 100 us, release less rising threshold | +45.1 mV | ff_hot | at least 0 | 45.1 mV | extracted |
| S | powerup_10ms | 0 to vdd in 10 ms, the same | +1.13 mV | ff_hot | at least 0 | 1.13 mV | extracted |
| S | line_sensitivity | vref, 0.8 to 1.26 V, loaded by the comparator, at tt, ss_cold and ff_hot | 3296 ppm/V | ff_hot | at most 10000 ppm/V | 6704 ppm/V | extracted |
| S | line_sensitivity over temperature | the same, at tt, ss and ff each at 0, 27 and 70 C | 5121 ppm/V | ff, 0 C | at most 10000 ppm/V | 4879 ppm/V | extracted, `signoff sim` on commit b0b512f (see below) |
| S | line_sensitivity_typical (stretch) | the same | 2247 ppm/V | tt | at most 2000 ppm/V | missed by 247 ppm/V | extracted |
| S | fast_detection | the corner's supply to 0.85 V in 1 us, edge to reset | 6.07 us | ss_cold, from 1.14 V | at most 10 us | 3.9 us | extracted, the divider's body capacitance counted twice (2.81 us from 1.14 V with Magic's divider as written, by hand) |
| S | fast_detection from 1.2 V | 1.2 to 0.85 V in 1 us, edge to reset | 7.44 us | ss_cold at 1.2 V | at most 10 us | 2.56 us | extracted as above, `signoff sim` on commit b0b512f (see below) |
| S | wakeup_time | pd released at vdd, edge to valid reset | 15.4 us | ss_cold | at most 20 us | 4.6 us | extracted |
| S | wakeup_held | wake-ups at 0.9 V and at vdd | 0 wrong releases | every corner | 0 | met | extracted |
| S | supply_current_active | mean, pd low | 212 nA | tt | at most 450 nA | 238 nA | extracted |
| S | supply_current_pd | mean, pd high | 25.9 nA | tt | at most 60 nA | 34.1 nA | extracted |
| S | function_typical | power-up, dip to 0.9 V, dip to 0.3 V, pd cycle | 0 errors | tt | 0 | met | extracted |
| S | function_corners | the same | 0 errors | every corner | 0 | met | extracted |
| S | comparator_stability | slow ramp with seeded supply noise | 0 extra edges | every corner | 0 | met | extracted |
| S | bias_startup | pd release, and vdd past 0.85 V on a 10 ms ramp | 4.40 us | ss_cold | at most 10 us | 5.6 us | extracted |
| S | reference_startup | 0 to vdd with a 1 us edge, within 1 % | 136.1 us | ss_cold | at most 200 us | 63.9 us | extracted |
| S | model_agreement | model V_fall less the transistors' at tt | 0.37 mV | tt | at most 5 mV | 4.63 mV | model bench, model against its own trip run, extracted |
| S | false_trip (stretch) | 10 ms ramp through the threshold, Rice's formula | below 1e-300 | tt | below 1e-6 | met | model bench, estimate from `.noise` |
| O | function_hot_dip | function sequence at 70 C | 0 errors | tt, 70 C | 0 | met | extracted |
| O | bias_startup_high_supply | bias_startup with the ramp ending at 1.26 V | 4.06 us | ss_cold at 1.26 V | at most 10 us | 5.9 us | extracted |
| O | dip_recovery | dip to 0.3 V, back to 20 mV below the rising threshold | 0 releases | every corner | 0 | met | extracted |
| O | hysteresis_after_deep_triangle | triangle down to 0.7 V | 33.4 mV (range 33.4 to 35.9) | ss_cold | 20 to 50 mV | 13.4 mV | extracted |
| O | powerup_between_thresholds | power-up to midway between the thresholds | 0 releases | every corner | 0 | met | extracted |
| O | deep_dip_150, _300, _450 (cold) | four dips to 0.15, 0.3 or 0.45 V, rest 20 mV below the rising threshold | 0 releases | ss_cold | 0 | met | extracted |
| O | deep_dip_150, _300, _450 (hot) | the same | 0 releases | tt, 70 C | 0 | met | extracted |
| O | plateau_below_falling | power-up to 20 mV below the falling threshold | 0 releases | every corner | 0 | met | extracted |
| O | plateau_below_falling_hot | the same at 70 C | 0 releases | tt, 70 C | 0 | met | extracted |
| O | hold_release_margin | 10 us to 10 ms power-ups, falling threshold less hold release | 69.5 mV | ss_cold at 70 C | at least 20 mV | 49.5 mV | extracted |
| O | output_ripple | 0.2 V/ms triangle with 30 mV of 200 kHz ripple | 0 extra edges | every corner | 0 | met | extracted |
| O | reference_kick | the fast_detection step from the corner's supply, largest move of vref | 10.65 mV | ss_cold | at most 20 mV | 9.35 mV | extracted |

The detect deck steps from the corner's own supply, so the fast_detection row starts at 1.14 V at ss_cold and at 1.26 V at ff_hot. From 1.2 V, the specification's start level, the same deck gives 4.63 us at tt, 7.44 us at ss_cold and 2.83 us at ff_hot, and vref moves by 12.3 mV at most, at ss_cold. These come from `signoff sim signoff/ramis.toml detect --samples 0` on commit b0b512f, whose netlists are those of the CI run, with `--at vdd=1.2` at ss_cold and ff_hot. Run at the corner's own supply on the same commit, the deck repeats the CI run's 6.07 us and 10.65 mV at ss_cold.

The line_sensitivity row runs at the three sign-off corners only, and none of the crossings pairs ff with 0 C. The reference's line sensitivity rises toward 0 C, and ff at 0 C lies inside the specification's ranges. A `signoff sim` of ref_line on commit b0b512f at the tt, ss_cold and ff_hot corners, each with `--at temp=0,27,70`, gives the following in ppm/V (the bench sweeps the supply itself).

| Process | 0 C | 27 C | 70 C |
|---|---|---|---|
| tt | 2991 | 2247 | 2263 |
| ss | 1188 | 849 | 989 |
| ff | 5121 | 3672 | 3296 |

Each drawn block is also signed off alone on Magic's netlist of its layout (same CI run, SIGNOFF PASS): line_sensitivity_extracted for the reference loaded by the extracted comparator, comparator_stability_extracted for the comparator with Gear order 2, bias_startup_extracted (4.40 us at ss_cold), falling_threshold_dc_extracted for the divider with the extracted reference (0.987 to 1.004 V at DC) and powerup_hold_extracted for the output stage (no release of rst_n below 0.65 V on 100 us and 10 ms ramps; 0.700 V at ff_hot at the lowest). Every layout is DRC clean in the kit's KLayout deck and matches its schematic in LVS.

### Supply current

The specification sets the current budget at 1.2 V, 27 C and typical. Over the supply range the idd bench gives the following (a `signoff sim` sweep of the idd bench on the circuit of commit 0fd26c7, all five blocks extracted, `make datasheet-plots`).

| vdd | tt active | tt pd | ss_cold active | ss_cold pd | ff_hot active | ff_hot pd |
|---|---|---|---|---|---|---|
| 1.14 V | 200.9 nA | 24.2 nA | 125.0 nA | 2.5 nA | 654.5 nA | 343.4 nA |
| 1.20 V | 212.3 nA | 25.9 nA | 132.4 nA | 3.0 nA | 678.5 nA | 351.3 nA |
| 1.26 V | 224.1 nA | 27.9 nA | 139.8 nA | 3.5 nA | 704.3 nA | 360.4 nA |

At ff_hot (ff, 70 C) leakage dominates: the power-down current is 14 times the typical figure and the active current 3.2 times. Note that a supply budget for the whole chip must take the ff_hot column, not the typical one. The ready timer's leakage copy at the reference's drain voltage (design review, R34) took the power-down current at ff_hot and 1.2 V from 453.4 nA at ba7c7fa to 351.3 nA, against an aim of 350 nA; the reference's own zero-VGS leakage is most of what is left.

## Error model

`model/ramis_model.py` (the model bench, `make model`) predicts the thresholds from the reference, divider and comparator simulated alone at the corner, as V_fall = c Vbe + (vref + Vos)/k_high less the supply's travel during the comparator's decision delay on the 0.1 V/ms ramp. It runs the trip deck's circuit itself and compares the two. `doc/model.md` gives its decks and limits. The tt column comes from the model bench of the CI run of 0fd26c7, and the ss_cold and ff_hot columns from `make model-corners` (`signoff sim` of the same bench) on the same circuit, all with the five blocks extracted; the tt figures of both runs agree to the last digit printed.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| model V_fall on the ramp | 0.99691 V | 0.98830 V | 0.99054 V |
| transistors' V_fall (same run) | 0.99654 V | 0.98759 V | 0.99022 V |
| falling_error_mv | 0.37 mV | 0.70 mV | 0.32 mV |
| mismatch σ of V_fall (reference, divider, comparator) | 8.31 mV (7.10, 2.52, 3.51) | 8.42 mV | 8.37 mV |
| V_fall over 0 to 70 C, at DC | 4.6 mV | 12.0 mV | 8.6 mV |
| input noise after the comparator's shaping, estimate from `.noise` | 66.4 uV rms | 80.8 uV rms | 34.4 uV rms |
| hysteresis step at the comparator input | 10.2 mV | 9.3 mV | 10.9 mV |
| false trip on a 10 ms ramp, log10, estimate from `.noise` | −5116 | −2886 | −21733 |

Over the three corners at one temperature the model's V_fall spreads by 10.4 mV at 0 C, 1.7 mV at 27 C and 10.2 mV at 70 C. Mismatch is the largest term, and the reference carries most of it. The model's σ of 8.3 mV at tt lies close to the 9.1 mV of the 30 whole-circuit samples in the CI run.

The noise figures are estimates from `.noise`, since ngspice devices are silent in transient. The false-trip figure comes from Rice's formula on the shaped spectrum, with the hysteresis step held as the margin for the whole 10 ms. It is far below any figure that can be printed, so the bench prints the bound 1e-300 with its log10 beside it.


## Curves

The plots are written by `tools/plot_datasheet.py` (`make datasheet-plots`) from the values and waveforms of a sign-off run and from the model's output. Those below come from the CI run of commit 0fd26c7 with its model bench at tt, and a separate `signoff sim` sweep of the idd bench over the supply on the same circuit, all with the five blocks extracted.

![Thresholds against temperature](datasheet_thresholds.png)

![Falling threshold over the mismatch samples](datasheet_mismatch.png)

![Power-up in 100 us](datasheet_powerup.png)

![Wake-up after power-down](datasheet_wakeup.png)

![Supply current against supply](datasheet_idd.png)

## Layout

Every block is drawn, each by a short klayout.db script in `layout/` with the kit's PCells, DRC clean in the kit's KLayout deck and matched to its schematic by signoff's LVS. The blocks' sizes are ramis_ref 142 x 146 um, ramis_cmp 203.4 x 37.2 um, ramis_bias 67.3 x 129.2 um, ramis_div 170.6 x 71.9 um and ramis_out 95.3 x 111.2 um, about 0.061 mm² in all. The comparator's input pair is a common-centroid ABBA over BAAB array with dummies, the reference's two M1 halves sit in the middle of the M2 rows with dummies around them, the bias's 1 : 8 pair is a 3 x 3 common centroid in a ring of dummies, and the divider's 136 rhigh strips lie in one array in one direction, the legs interleaved, with a dummy at each end. The top cell, which places the blocks and carries the pins and the LEF, is not drawn yet, so the macro's outline and pin placement are not given here.

![Reference layout](ramis_ref_layout.png)

![Comparator layout](ramis_cmp_layout.png)

![Divider layout](ramis_div_layout.png)

![Output stage layout](ramis_out_layout.png)

## Integration notes

- The macro draws its current from the monitored supply, so vdd needs no more than the usual decoupling of the core rail. A supply source impedance of 10 Ω was simulated.
- The threshold is set before trim. The 4-bit trim of the divider is not built.
- A dip below the hold's level asserts the low-supply hold again, which restarts the ready timer, so reset is released that much later after the supply is back. With the comparator reading "supply low" the strong pull-up is on, and the extracted output stage alone asserts the hold below 0.70 to 0.81 V at DC over the three corners at 0 and 70 C. The ready timer runs 97 to 150 us at ss_cold, 7 to 8 us at tt and under 1 us at ff_hot from the hold's release (out_hold on the extracted output stage, 100 us and 10 ms ramps). After a shallower dip only the wake-up timer runs (function bench).
- pd must be driven rail to rail from vdd logic (simulated with 10 ns edges through 1 kΩ). While pd is high the reference stays on and reset is asserted.
