# Trip-point model

## Design

`model/ramis_model.py` predicts the thresholds of the macro from its blocks, simulated at one corner:

V_fall = c Vbe + (vref + Vos) / k_high and V_rise = c Vbe + (vref + Vos_rise) / k_low

c Vbe and k are the tangent of the tap against the supply (tap = k (vdd - c Vbe)), vref carries its line sensitivity, and Vos_rise includes the comparator's own input hysteresis. Every term is taken at the threshold itself, so the model solves the formula by fixed-point iteration. An error e at the comparator input then moves the threshold by e / (k - dvref/dvdd), which is about 3.0 e at every corner.

The formula gives the thresholds at DC. On the trip deck's 0.1 V/ms triangle the supply moves on while the comparator decides, so the model moves V_fall down and V_rise up by 0.1 mV/us times the decision delay. The delay runs from the input crossing the DC decision point to the inverter after the Schmitt input, with the input ramped at the tap's own slope.

The bench `model` in `signoff/ramis.toml` runs the script once for each corner. It simulates every block through signoff's header and netlist (extracted ramis_ref and ramis_cmp, schematics of the rest), and then the circuit of `benches/trip.sp`, measured by the trip functions of `benches/measure.py`. It prints the figures, writes its parameters and predictions to `model.json` in the run folder, and exits non-zero when a simulation fails or an output is missing or unreadable.

## Decks

Each deck is written into the run folder and run by ngspice on one thread.

| Deck | Circuit | Gives |
|---|---|---|
| reference | ramis_ref loaded by ramis_bias, ramis_div and ramis_cmp as in ref_line, DC from 0.85 to 1.15 V at 0, 27 and 70 C | vref, its line sensitivity and temperature slope |
| divider | two ramis_div, ok at vdd and at 0, the same sweep | c Vbe, k_high, k_low |
| comparator | ramis_cmp with ramis_bias, loaded by the Schmitt input of ramis_out and the inverter after it (`benches/schmitt_load.inc`, as in cmp_alone), inp swept past inn at vref, both ways | Vos, Vos_rise |
| comparator_delay | the same, inp ramped down and up at the tap's slope | decision delays |
| comparator_noise | the same at the high-gain point before the falling decision | input-referred noise and the response shape |
| input_noise | the reference deck at V_fall | noise of vref and of the tap, and the tap's impedance |
| reference_mismatch, divider_mismatch, comparator_mismatch | 30 instances of each block in one deck | σ(vref), σ(tap), σ(Vos) |
| trip | the circuit of `benches/trip.sp` | the transistors' thresholds |

Signoff switches mismatch on for its samples by loading the `_mismatch` sections of cornerMOSlv, cornerMOShv, cornerRES, cornerCAP and cornerHBT with a seed option. The mismatch decks use a copy of the header switched in the same way with seed 11. The kit draws mismatch for each instance, so the 30 instances of a block in one deck are 30 samples.

The false-trip figure is an estimate from `.noise`. The noise of vref, of the tap and of the comparator input is added and shaped by the comparator's own response from input to output, normalized at 1 Hz. Rice's formula gives the rate of upcrossings of a level u as sqrt(m2/m0) exp(-u²/2m0), with m0 and m2 the moments of that spectrum in Hz. The level is the hysteresis step at the comparator input just after the falling decision, the tap's drop to the low ratio plus the comparator's own hysteresis, and it is held for the whole 10 ms. A probability below 1e-300 is printed as 1e-300, with its log10 beside it. The comparator's noise point lies inside its own hysteresis band, so its output is held at the level of the DC sweep through 1e12 H, which is open from 1 Hz up (`doc/failures.md`). The noise decks use the sparse solver, because KLU breaks `.noise`, and the model fails if the tap carries less than half the thermal noise of its own resistance from 100 Hz to 1 kHz.

## Results

These are from `make model-corners` (`signoff sim` of the bench at tt, ss_cold and ff_hot, each at its own supply and temperature) on the circuit of commit 0fd26c7 with all five blocks extracted. The transistor figures are the model bench's own runs of the trip deck's circuit.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| vref at V_fall (mV) | 199.55 | 186.00 | 212.43 |
| line sensitivity at V_fall (ppm/V) | 2159 | 1512 | 3320 |
| vref slope, 0 to 70 C (uV/C) | 421 | 460 | 362 |
| c Vbe (V) | 0.4030 | 0.4343 | 0.3533 |
| k_high, k_low | 0.3347, 0.3220 | 0.3333, 0.3207 | 0.3354, 0.3225 |
| Vos, Vos_rise (mV) | -0.42, 2.12 | -0.97, 1.27 | 1.53, 4.17 |
| decision delay, falling and rising (us) | 10.4, 13.1 | 12.4, 15.6 | 8.2, 12.7 |
| model V_fall at DC (V) | 0.99795 | 0.98954 | 0.99136 |
| model V_fall on the ramp (V) | 0.99691 | 0.98830 | 0.99054 |
| transistors' V_fall (V) | 0.99654 | 0.98759 | 0.99022 |
| falling_error_mv | 0.37 | 0.70 | 0.32 |
| model V_rise on the ramp, transistors' V_rise (V) | 1.03102, 1.03110 | 1.0202, 1.0210 | 1.0265, 1.0261 |
| temperature spread of V_fall at DC, 0 to 70 C (mV) | 4.6 | 12.0 | 8.6 |
| mismatch σ of V_fall (mV) | 8.31 | 8.42 | 8.37 |
| reference, divider, comparator shares of σ (mV) | 7.10, 2.52, 3.51 | 7.44, 2.30, 3.22 | 7.03, 2.86, 3.52 |
| input noise after the comparator's shaping (uV rms) | 66.4 | 80.8 | 34.4 |
| of which reference, tap, comparator (uV rms) | 32.0, 26.9, 51.6 | 37.9, 33.6, 62.9 | 16.3, 11.5, 27.9 |
| hysteresis step at the comparator input (mV) | 10.19 | 9.31 | 10.87 |
| false_trip_10ms, log10 | -5116 | -2886 | -21733 |

The process spread of V_fall at DC, over the three corners at the same temperature, is 10.4 mV at 0 C, 1.7 mV at 27 C and 10.2 mV at 70 C (`python3 model/ramis_model.py --spread build/model`). Each corner's comparator offset is taken at that corner's own temperature.

At tt the model's DC thresholds at 0, 27 and 70 C are 0.9934, 0.9979 and 0.9968 V, a spread of 4.6 mV. The trip bench on the same circuit (the CI run of 0fd26c7) gives 0.9918, 0.9965 and 0.9961 V, a spread of 4.8 mV, and about 1 to 1.6 mV lower throughout by the decision delay.

The mismatch σ of 8.3 mV at tt agrees with the 9.1 mV of the whole circuit over 30 samples of the trip bench in the CI run of 0fd26c7. The reference gives most of it, as the split in `doc/reference.md` (section Mismatch) found. The hysteresis step is smaller than at e6238e3 (12.7 mV at tt) because the hysteresis segment is shorter.

The bench took 1.6 minutes at tt on one core in the CI run of 0fd26c7, with all five blocks extracted.

The planted fault `tests/faults/div_hysteresis_on_sleep.patch` wires the divider's hysteresis switch to `sleep` in place of `ok` at the top level. `sleep` is low whenever the macro is awake, so the segment stays in the string and the macro falls at the low ratio, c Vbe + vref/k_low. The model's divider deck drives `ok` itself and still takes k_high, so by the resistor ratios the two part by vref (1/k_low - 1/k_high) = 0.1996 V x (2.990 - 2.828) = 32 mV. With the patch applied to a copy, the bench at tt gives 1.0289 V for the transistors against the model's 0.9969 V, and model_agreement fails with 32.0 mV (`signoff sim`, extracted core). The falling_threshold row alone would still pass, at 1.029 V.

## Limits

- The comparator offset is taken at the corner's temperature only, also for the temperature spread.
- The reference's mismatch samples are not loaded by the comparator.
- The delay deck holds the supply at V_fall for both ramps, and it stops at the inverter after the Schmitt input. The gates from there to rst_n are not in it.
- The false-trip estimate holds the margin at the hysteresis step for the whole 10 ms, ignoring the ramp's progress, and treats upcrossings as independent. It does not cover chatter inside the decision delay, before the divider has switched.
