# RAMIS datasheet

RAMIS is a brown-out and power-on-reset hard macro for a 1.2 V core supply on IHP SG13G2. It holds `rst_n` low while the supply is below its falling threshold of 1.00 V, during power-up and during power-down, and releases it once the supply has passed its rising threshold, 40 to 46 mV higher. The macro runs from the supply that it monitors and draws about 220 nA, with no external reference, bias or clock.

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

Every row below is a row of the specification (marked S) or one of our own (O). Figures come from the CI run of commit e6238e3, `signoff run signoff/ramis.toml`, unless the source says otherwise. That run ended SIGNOFF PASS on all three configurations. In that run ramis_ref and ramis_cmp are simulated from their extracted layouts, and ramis_bias, ramis_div and ramis_out from their schematics with junction areas and estimated wire loads (written "extracted core" below). Corners are tt (1.2 V, 27 C), ss_cold (1.14 V, 0 C) and ff_hot (1.26 V, 70 C), each at 0, 27 and 70 C for the threshold rows, and 30 mismatch samples at tt. The worst corner is where the figure lies nearest its limit, and the margin is the distance to that limit.

| | Row | Condition | Worst figure | Worst corner | Limit | Margin | Source |
|---|---|---|---|---|---|---|---|
| S | falling_threshold | 0.1 V/ms triangle, before trim | 0.988 V (range 0.988 to 1.000) | ss_cold, 0 C | 0.93 to 1.07 V | 58 mV | extracted core |
| S | falling_threshold_mismatch | the same, 30 samples | 0.973 V (range 0.973 to 1.011, σ 8.8 mV) | tt, sample 19 | 0.93 to 1.07 V | 43 mV | extracted core |
| S | hysteresis | rising less falling threshold | 46.3 mV (range 40.4 to 46.3) | ss_cold, 70 C | 20 to 50 mV | 3.7 mV | extracted core |
| S | hysteresis_mismatch | the same, 30 samples | 44.0 mV (range 40.5 to 44.0) | tt, sample 15 | 20 to 50 mV | 6.0 mV | extracted core |
| S | powerup_100us | 0 to vdd in 100 us, release less rising threshold | +46.6 mV | ff_hot | at least 0 | 46.6 mV | extracted core |
| S | powerup_10ms | 0 to vdd in 10 ms, the same | +1.09 mV | ff_hot | at least 0 | 1.09 mV | extracted core |
| S | line_sensitivity | vref, 0.8 to 1.26 V, loaded by the comparator | 3296 ppm/V | ff_hot | at most 10000 ppm/V | 6704 ppm/V | extracted core |
| S | line_sensitivity_typical (stretch) | the same | 2247 ppm/V | tt | at most 2000 ppm/V | missed by 247 ppm/V | extracted core |
| S | fast_detection | 1.2 to 0.85 V in 1 us, edge to reset | 2.24 us | tt | at most 10 us | 7.8 us | extracted core |
| S | wakeup_time | pd released at vdd, edge to valid reset | 14.8 us | ss_cold | at most 20 us | 5.2 us | extracted core |
| S | wakeup_held | wake-ups at 0.9 V and at vdd | 0 wrong releases | every corner | 0 | met | extracted core |
| S | supply_current_active | mean, pd low | 221 nA | tt | at most 450 nA | 229 nA | extracted core |
| S | supply_current_pd | mean, pd high | 33.9 nA | tt | at most 60 nA | 26.1 nA | extracted core |
| S | function_typical | power-up, dip to 0.9 V, dip to 0.3 V, pd cycle | 0 errors | tt | 0 | met | extracted core |
| S | function_corners | the same | 0 errors | every corner | 0 | met | extracted core |
| S | comparator_stability | slow ramp with seeded supply noise | 0 extra edges | every corner | 0 | met | extracted core |
| S | bias_startup | pd release, and vdd past 0.85 V on a 10 ms ramp | 3.17 us | ss_cold | at most 10 us | 6.8 us | extracted core |
| S | reference_startup | 0 to vdd with a 1 us edge, within 1 % | 136.4 us | ss_cold | at most 200 us | 63.6 us | extracted core |
| S | model_agreement | model V_fall less the transistors' at tt | 0.16 mV | tt | at most 5 mV | 4.84 mV | model bench, model against its own trip run on the extracted core |
| S | false_trip (stretch) | 10 ms ramp through the threshold, Rice's formula | below 1e-300 (log10 −7879) | tt | below 1e-6 | met | model bench, estimate from `.noise` |
| O | function_hot_dip | function sequence at 70 C | 0 errors | tt, 70 C | 0 | met | extracted core |
| O | bias_startup_high_supply | bias_startup with the ramp ending at 1.26 V | 2.99 us | ss_cold at 1.26 V | at most 10 us | 7.0 us | extracted core |
| O | dip_recovery | dip to 0.3 V, back to 20 mV below the rising threshold | 0 releases | every corner | 0 | met | extracted core |
| O | hysteresis_after_deep_triangle | triangle down to 0.7 V | 44.7 mV (range 40.9 to 44.7) | ff_hot | 20 to 50 mV | 5.3 mV | extracted core |
| O | powerup_between_thresholds | power-up to midway between the thresholds | 0 releases | every corner | 0 | met | extracted core |
| O | deep_dip_150, _300, _450 (cold) | four dips to 0.15, 0.3 or 0.45 V, rest 20 mV below the rising threshold | 0 releases | ss_cold | 0 | met | extracted core |
| O | deep_dip_150, _300, _450 (hot) | the same | 0 releases | tt, 70 C | 0 | met | extracted core |
| O | plateau_below_falling | power-up to 20 mV below the falling threshold | 0 releases | every corner | 0 | met | extracted core |
| O | plateau_below_falling_hot | the same at 70 C | 0 releases | tt, 70 C | 0 | met | extracted core |
| O | hold_release_margin | 10 us to 10 ms power-ups, falling threshold less hold release | 41.0 mV | ss_cold at 70 C | at least 20 mV | 21.0 mV | extracted core |
| O | output_ripple | 0.2 V/ms triangle with 30 mV of 200 kHz ripple | 0 extra edges | every corner | 0 | met | extracted core |
| O | reference_kick | the fast_detection step, largest move of vref | 8.80 mV | ss_cold | at most 20 mV | 11.2 mV | extracted core |

The drawn blocks are also signed off alone on their extracted netlists (same CI run, SIGNOFF PASS): the reference's line sensitivity loaded by the extracted comparator (line_sensitivity_extracted, 3291 ppm/V at worst, ff_hot) and the comparator's stability with Gear order 2 (comparator_stability_extracted). Both layouts are DRC clean in the kit's KLayout deck and match their schematics in LVS.

### Supply current

The specification sets the current budget at 1.2 V, 27 C and typical. Over the supply range the idd bench gives the following (a `signoff sim` sweep of the idd bench on the circuit of commit ba7c7fa, extracted core, `make datasheet-plots`).

| vdd | tt active | tt pd | ss_cold active | ss_cold pd | ff_hot active | ff_hot pd |
|---|---|---|---|---|---|---|
| 1.14 V | 208.6 nA | 31.6 nA | 125.7 nA | 3.2 nA | 767.6 nA | 440.9 nA |
| 1.20 V | 220.6 nA | 34.0 nA | 133.2 nA | 3.8 nA | 796.2 nA | 453.4 nA |
| 1.26 V | 233.3 nA | 36.8 nA | 140.8 nA | 4.5 nA | 827.0 nA | 467.5 nA |

At ff_hot (ff, 70 C) leakage dominates: the power-down current is 13 times the typical figure and the active current 3.6 times. Note that a supply budget for the whole chip must take the ff_hot column, not the typical one.

## Error model

`model/ramis_model.py` (the model bench, `make model`) predicts the thresholds from the reference, divider and comparator simulated alone at the corner, as V_fall = c Vbe + (vref + Vos)/k_high less the supply's travel during the comparator's decision delay on the 0.1 V/ms ramp. It runs the trip deck's circuit itself and compares the two. `doc/model.md` gives its decks and limits. The tt column comes from the model bench of the CI run, and the ss_cold and ff_hot columns from `make model-corners` (`signoff sim` of the same bench) on the same circuit, all on the extracted core.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| model V_fall on the ramp | 0.99691 V | 0.98830 V | 0.99054 V |
| transistors' V_fall (same run) | 0.99674 V | 0.98785 V | 0.99038 V |
| falling_error_mv | 0.16 mV | 0.44 mV | 0.16 mV |
| mismatch σ of V_fall (reference, divider, comparator) | 8.38 mV (7.10, 2.70, 3.53) | 8.89 mV | 8.09 mV |
| V_fall over 0 to 70 C, at DC | 4.6 mV | 12.0 mV | 8.6 mV |
| input noise after the comparator's shaping, estimate from `.noise` | 66.8 uV rms | 81.4 uV rms | 38.9 uV rms |
| hysteresis step at the comparator input | 12.7 mV | 11.7 mV | 13.6 mV |
| false trip on a 10 ms ramp, log10, estimate from `.noise` | −7879 | −4452 | −26488 |

Over the three corners at one temperature the model's V_fall spreads by 10.4 mV at 0 C, 1.7 mV at 27 C and 10.2 mV at 70 C. Mismatch is the largest term, and the reference carries most of it. The model's σ of 8.4 mV at tt lies close to the 8.8 mV of the 30 whole-circuit samples in the CI run.

The noise figures are estimates from `.noise`, since ngspice devices are silent in transient. The false-trip figure comes from Rice's formula on the shaped spectrum, with the hysteresis step held as the margin for the whole 10 ms. It is far below any figure that can be printed, so the bench prints the bound 1e-300 with its log10 beside it.


## Curves

The plots are written by `tools/plot_datasheet.py` (`make datasheet-plots`) from the values and waveforms of a sign-off run and from the model's output. Those below come from the CI run of commit e6238e3 (extracted core) with its model bench at tt, and a separate `signoff sim` sweep of the idd bench over the supply on the same circuit (extracted core).

![Thresholds against temperature](datasheet_thresholds.png)

![Falling threshold over the mismatch samples](datasheet_mismatch.png)

![Power-up in 100 us](datasheet_powerup.png)

![Wake-up after power-down](datasheet_wakeup.png)

![Supply current against supply](datasheet_idd.png)

## Layout

Every block is drawn, each by a short klayout.db script in `layout/` with the kit's PCells, DRC clean in the kit's KLayout deck and matched to its schematic by signoff's LVS. The blocks' sizes are ramis_ref 142 x 146 um, ramis_cmp 203.4 x 37.2 um, ramis_bias 67.3 x 129.2 um, ramis_div 170.6 x 71.9 um and ramis_out 95.3 x 111.3 um, about 0.061 mm² in all. The comparator's input pair is a common-centroid ABBA over BAAB array with dummies, the reference's two M1 halves sit in the middle of the M2 rows with dummies around them, the bias's 1 : 8 pair is a 3 x 3 common centroid in a ring of dummies, and the divider's 136 rhigh strips lie in one array in one direction, the legs interleaved, with a dummy at each end. The top cell, which places the blocks and carries the pins and the LEF, is not drawn yet, so the macro's outline and pin placement are not given here.

![Reference layout](ramis_ref_layout.png)

![Comparator layout](ramis_cmp_layout.png)

![Divider layout](ramis_div_layout.png)

![Output stage layout](ramis_out_layout.png)

## Integration notes

- The macro draws its current from the monitored supply, so vdd needs no more than the usual decoupling of the core rail. A supply source impedance of 10 Ω was simulated.
- The threshold is set before trim. The 4-bit trim of the divider is not built.
- A dip below the hold's level (0.805 V at ss_cold on a 0.1 V/ms fall, from a scratch copy of the cs_drag run) asserts the low-supply hold again, which restarts the ready timer, so reset is released up to about 0.2 ms after the supply is back (0.17 ms after the function bench's dip to 0.3 V at ss_cold). After a shallower dip only the wake-up timer runs, and reset is released within 0.1 ms of the recovery from 0.9 V at every corner (function bench).
- pd must be driven rail to rail from vdd logic (simulated with 10 ns edges through 1 kΩ). While pd is high the reference stays on and reset is asserted.
