# RAMIS

RAMIS is a brown-out and power-on-reset hard macro for the 1.2 V core domain of an image-sensor chip on IHP SG13G2. It holds `rst_n` low while the supply is below its falling threshold of 1.00 V, during power-up and during power-down. The supply is divided by an rhigh string headed by an npn13G2 junction and compared with a multi-self-cascoded NMOS reference that runs from the monitored supply itself, so the detector keeps working while the rail sags. The reference is PTAT in this kit, and the junction's share of the string cancels that slope, so the threshold follows V_fall = c Vbe + vref/k. The divider ratio switches with the comparator's decision, which sets about 24 mV of the hysteresis by a resistor ratio, and the comparator adds 2 to 3 mV of its own at its input; with its decision delay on a 0.1 V/ms ramp the hysteresis measures 33 to 38 mV. It covers a supply of 1.14 to 1.26 V and 0 to 70 C, and it has a power-down pin with a defined wake-up time.

Every circuit is hand-written SPICE on sg13_lv devices and the kit's npn13G2, rhigh and MIM parts, except `cells/ramis_div.spice`, which `tools/write_divider.py` writes from unit counts. All five blocks are drawn, each by a short klayout.db script with the kit's PCells, and every whole-circuit run simulates their extracted netlists; the top cell with its pins and LEF is not drawn yet. The circuit meets its threshold over corners and temperature. The rows that it does not meet yet are listed below and in `signoff/pending`.

RAMIS contains no synthesised logic. Its timers, low-supply hold and output gating are transistors in ramis_out and are simulated in every whole-circuit run, so the project has no RTL, OpenROAD flow or logic fault. The datasheet, `doc/datasheet.md`, gives every figure with its condition, worst corner, margin and source.

## Block diagram

```
 vdd ─┬──────────────┬───────────────┬───────────────┬──────────────────┐
      │              │               │               │                  │
  ramis_div      ramis_ref       ramis_bias      ramis_cmp          ramis_out
  npn13G2 and    MSC M1..M4,     beta multiplier PMOS-input,        wake-up timer,
  rhigh legs,    start-up        with start-up   2 stages, cs held  ready timer, hold,
  head switch,                                   in power-down      deep-dip detector
  hysteresis                                                        sleep
  segment
      │ vdiv         │ vref          │ pbias         │ cmp            │
      └─────────────►┴──────────────►┴──────────────►┘───────────────►│── rst_n
      ◄──────────────────────────── ok ─────────────────────────────── │
 pd ──────────── div, bias, cmp, out (the reference stays on) ─────────┘
```

## Results

The figures below come from the CI run of commit 0fd26c7 (a clean clone, `bash .ci/run` with an empty HOME and the shared documents beside it), which ended rc 0 in 1497 s on 8 cores and 137.5 minutes of CPU (8208 s user, 43 s system), with 219 tests passing. Of that, `signoff run signoff/ramis.toml` took 941 s for its rows and 94 s for its two planted faults. `signoff/ramis.toml` ends SIGNOFF PASS (34 of 34 rows, both planted faults caught), and so do the five drawn blocks' configurations. `signoff/ramis_macro.toml` ends SIGNOFF OPEN with only its function row open, as its top cell is not drawn yet; that row runs on the schematic of the top level and is met there. Every whole-circuit row simulates the extracted netlists of all five blocks: ramis_ref's fingers grouped as the schematic's instances, ramis_div's strips grouped as the schematic's pieces, and ramis_bias, ramis_cmp and ramis_out as Magic writes them. Each figure is the worst over the corners that the row covers (tt at 1.2 V and 27 C, ss_cold at 1.14 V and 0 C, ff_hot at 1.26 V and 70 C, with 0, 27 and 70 C at each corner for the threshold rows, and 30 mismatch samples at tt). The open items are listed in `signoff/pending` with their reasons. `doc/failures.md` explains every figure that moved by more than a tenth of its margin since the CI run of 4b5973b, where the three blocks were simulated from their schematics.

| Row | Worst figure | Where | Limit | Status |
|---|---|---|---|---|
| falling_threshold | 0.988 to 1.000 V | ss_cold 0 C, ss_cold 70 C | 0.93 to 1.07 V | met |
| falling_threshold_mismatch | 0.971 to 1.007 V, σ 9.1 mV | 30 samples | 0.93 to 1.07 V | met |
| hysteresis | 32.7 to 37.5 mV | ff_hot 0 C, ss_cold 70 C | 20 to 50 mV | met |
| hysteresis_mismatch | 33.6 to 35.5 mV | 30 samples | 20 to 50 mV | met |
| powerup_100us | +45.1 mV | ff_hot | at least 0 | met |
| powerup_10ms | +1.13 mV | ff_hot | at least 0 | met |
| line_sensitivity | 3296 ppm/V | ff_hot, worst of the three corners | at most 10000 ppm/V | met |
| line_sensitivity_typical (goal) | 2247 ppm/V | tt | at most 2000 ppm/V | missed, stretch |
| fast_detection | 6.07 us | ss_cold, from 1.14 V | at most 10 us | met |
| wakeup_time | 15.4 us | ss_cold | at most 20 us | met |
| wakeup_held | 0 releases | every corner | 0 | met |
| supply_current_active | 212 nA | tt | at most 450 nA | met |
| supply_current_pd | 25.9 nA | tt | at most 60 nA | met |
| function_typical | 0 errors | tt | 0 | met |
| function_corners | 0 errors | every corner | 0 | met |
| comparator_stability | 0 extra edges | every corner | 0 | met |
| bias_startup | 4.40 us | ss_cold | at most 10 us | met |
| reference_startup | 136.1 us | ss_cold | at most 200 us | met |
| model_agreement | 0.37 mV | tt | at most 5 mV | met |
| false_trip (goal) | below 1e-300 | tt | below 1e-6 | met, stretch |

The model bench predicts V_fall from block simulations at the corner and compares it with its own run of the trip deck's circuit, and its false-trip figure is an estimate from `.noise`. `doc/model.md` describes it, with its figures at tt, ss_cold and ff_hot.

Rows of our own:

| Row | Worst figure | Where | Limit | Status |
|---|---|---|---|---|
| function_hot_dip | 0 errors | tt, 70 C | 0 | met |
| bias_startup_high_supply | 4.06 us | ss_cold at 1.26 V | at most 10 us | met |
| dip_recovery | 0 releases | every corner | 0 | met |
| hysteresis_after_deep_triangle | 33.4 to 35.9 mV | ss_cold, ff_hot | 20 to 50 mV | met |
| powerup_between_thresholds | 0 releases | every corner | 0 | met |
| deep_dip_150_cold, _300_cold, _450_cold | 0 releases | ss_cold | 0 | met |
| deep_dip_150_hot, _300_hot, _450_hot | 0 releases | tt, 70 C | 0 | met |
| plateau_below_falling | 0 releases | every corner | 0 | met |
| plateau_below_falling_hot | 0 releases | tt, 70 C | 0 | met |
| hold_release_margin | 69.5 mV | ss_cold at 70 C | at least 20 mV | met |
| output_ripple | 0 extra edges | every corner | 0 | met |
| reference_kick | 10.65 mV | ss_cold | at most 20 mV | met |

The drawn blocks alone (same CI run) end SIGNOFF PASS, each on Magic's netlist of its own layout: line_sensitivity_extracted (ramis_ref, loaded by the extracted comparator through `benches/ref_line_alone.sp`) 2238, 1114 and 3291 ppm/V at tt, ss_cold and ff_hot, against 2247, 1187 and 3296 ppm/V for the whole circuit; comparator_stability_extracted (ramis_cmp, Gear order 2) 0 extra edges at every corner; bias_startup_extracted (ramis_bias) 4.40 us at worst, at ss_cold; falling_threshold_dc_extracted (ramis_div with the extracted reference) 0.987 to 1.004 V over the three corners at 0, 27 and 70 C; powerup_hold_extracted (ramis_out with ramis_bias) 0 wrong releases, with rst_n first released at 0.700 V at ff_hot, 0.763 V at tt and 0.847 V at ss_cold on the 10 ms ramp.

The deep-dip rows dip four times in each deck (50 and 500 us, with 100 us and 1 ms recoveries). Each dip comes back to 20 mV below the rising threshold that the deck measures on a triangle and rests there for 0.5 ms after the 100 us recoveries and 0.25 ms after the 1 ms ones, and the rows count releases up to the end of each rest. The plateau rows power up in 10 us to 20 mV below the falling threshold that the deck measures and count releases over 1 ms, and dip_recovery does the same after a dip to 0.3 V, 20 mV below the rising threshold. The stability row adds 8.3 mV of seeded supply noise, five times the comparator input noise referred to the supply at its largest corner (benches/input_noise.sp), and counts the edges of cmp inside a 0.3/0.7 band and of okraw and rst_n at vdd/2. output_ripple runs a 0.2 V/ms triangle from 1.07 V through both thresholds to 0.95 V and back with 30 mV peak to peak of 200 kHz ripple on the supply, and counts rst_n edges beyond one assert and one release. hold_release_margin powers up in 10 us, 100 us, 1 ms and 10 ms and takes the falling threshold of the same deck less the highest supply at which the low-supply hold lets go. hysteresis_after_deep_triangle follows the trip bench's triangle with one down to 0.7 V. reference_kick is the largest move of vref in the detect deck, from the step to 60 us after it. It is 10.65 mV at ss_cold, 7.89 mV at tt and 5.52 mV at ff_hot.

The detect deck steps from the corner's own supply, so fast_detection at ss_cold, 6.07 us, is a step from 1.14 V. It comes from the grouped divider, which counts each rhigh strip's body capacitance to the substrate twice (`tools/group_strings.py`), so its tap follows a fast step more slowly than drawn: from 1.14 V the same deck gives 2.81 us with Magic's divider as written and 2.13 us with its schematic (`doc/failures.md`, Extracted divider slowed every deck). The datasheet gives the step from 1.2 V, as the specification states it.

line_sensitivity is the worst of tt, ss_cold and ff_hot. The reference's line sensitivity is higher at 0 C, and the datasheet gives ref_line at tt, ss and ff, each at 0, 27 and 70 C, with ff at 0 C the highest.

Over 0 to 70 C the threshold moves by 12.3 mV at ss_cold, 4.8 mV at tt and 4.2 mV at ff_hot (the run above), because the junction leg cancels the reference's PTAT slope. `doc/reference.md` gives the formula and the plot of the reference and divider at DC, `doc/vfall_temp.png`.

![Thresholds against temperature](doc/vfall_temp.png)

### Sign-off cost

Each bench's runs in `signoff run signoff/ramis.toml` of the CI run of commit 0fd26c7, in minutes of one core from the run folders' times (the model from its own folder). A bench that is added or grows lands with its line here.

| Bench | Runs | Minutes | Longest run |
|---|---|---|---|
| trip | 39 | 35.0 | 1.0 (tt, sample 3) |
| function | 4 | 10.1 | 2.6 (tt) |
| cmp_stability | 3 | 7.8 | 2.8 (ff_hot) |
| deep_dip_150 | 2 | 6.9 | 3.5 (ss_cold) |
| deep_dip_300 | 2 | 6.9 | 3.5 (ss_cold) |
| deep_dip_450 | 2 | 6.7 | 3.4 (ss_cold) |
| wakeup | 3 | 6.0 | 2.0 (ss_cold) |
| dip | 3 | 5.7 | 2.0 (ff_hot) |
| ripple | 3 | 5.3 | 1.8 (ss_cold) |
| powerup_10ms | 3 | 4.9 | 1.7 (ss_cold) |
| plateau | 4 | 4.2 | 1.1 (ss_cold) |
| hold_release | 2 | 4.2 | 2.2 (ss_cold, 70 C) |
| cs_drag | 3 | 4.0 | 1.4 (tt) |
| powerup_mid | 3 | 3.6 | 1.2 (tt) |
| powerup_100us | 3 | 2.3 | 0.8 (ss_cold) |
| detect | 3 | 1.8 | 0.6 (tt) |
| model | 1 | 1.6 | 1.6 (tt) |
| ref_start | 3 | 1.4 | 0.5 (ff_hot) |
| idd | 1 | 0.8 | 0.8 (tt) |
| bias_start | 4 | 0.5 | 0.1 (tt) |
| ref_line | 3 | 0.0 | 0.0 (ss_cold) |
| all | 94 | 119.6 | |

The two fault runs (the bias fault on function_typical, the divider's hysteresis switch on model_agreement, both at tt) took 94 s more. The other configurations of the same CI run, each with one bench:

| Configuration | Bench | Runs | Minutes | Longest run |
|---|---|---|---|---|
| ramis_ref | ref_line | 3 | 0.8 | 0.6 (ss_cold) |
| ramis_cmp | cmp_alone | 3 | 0.2 | 0.1 (ff_hot) |
| ramis_bias | bias_start | 3 | 0.4 | 0.1 (tt) |
| ramis_div | div_dc | 9 | 4.9 | 1.3 (ss_cold, 0 C) |
| ramis_out | out_hold | 3 | 3.2 | 1.1 (ss_cold) |
| ramis_macro | function | 1 | 3.3 | 3.3 (tt) |

With all five blocks extracted the whole circuit's benches take 119.6 minutes of one core, against 80.3 minutes for the same benches at d77698c, where ramis_bias, ramis_div and ramis_out were simulated from their schematics.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | monitored 1.2 V core supply, also the macro's supply |
| vss | ground | |
| pd | input | power-down, active high, vdd logic levels |
| rst_n | output | reset, active low; low while vdd is below threshold, during power-down and until wake-up completes |

The benches load `rst_n` with 1 pF of MIM capacitance and a minimum sg13_lv inverter, drive `pd` through 1 kΩ with 10 ns edges, and feed the supply through 10 Ω.

## Blocks

| Cell | Function |
|---|---|
| ramis_ref | M1 (two halves in series) and M2 stacked pair with a common gate, M3 zero-VGS leakage source cascoded by M4 and M5, start-up on the gate node; stays on in power-down |
| ramis_bias | weak-inversion beta multiplier, K = 8, 7 MΩ of rhigh, start-up, pd opens the loop |
| ramis_div | npn13G2 leg of 30 rhigh units beside a plain leg of 91 units, hysteresis segment of one unit and a 30 um strip, shorted while `ok` is high, bottom leg of 12 units and a fine unit, PMOS head switch, 150 fF speed-up capacitor |
| ramis_cmp | PMOS pair in its own well, PMOS cascodes, NMOS mirror, common-source second stage, 2 to 3 mV of input hysteresis from a switched source into o1; in power-down a replica of the inn side, fed by a gate-tunnelling current, holds the common source at its working level |
| ramis_out | Schmitt input, wake-up timer, ready timer, low-supply hold, deep-dip detector, `sleep` (holds the comparator until ready), hysteresis gating, `rst_n` driver |

The whole macro draws 212 nA at tt when active and 25.9 nA in power-down (idd bench, the run above). The reference alone draws 14.3 nA at tt (ref_start bench).

The reference is described in `doc/reference.md`, with the device sweep that chose M1 and M2. The design review of the plan is `doc/design_review.rst`, and the design failures met so far are in `doc/failures.md`.

## Drawn blocks

| Cell | Script | Size | Matching | Wiring (Magic, C only) |
|---|---|---|---|---|
| ramis_ref | `layout/ramis_ref.py` | 142 x 146 um | the two M1 halves in the middle of eleven rows of M2 fingers, M1-sized dummies in the other rows and dummies at every row end, M4 and M5 in two rows each | 1612 fF |
| ramis_cmp | `layout/ramis_cmp.py` | 203.4 x 37.2 um | input pair ABBA over BAAB with a dummy at each row end, mirror 3a 4a over 4b 3b, hysteresis source and switch in the lower vdd row, the 2 pF MIM beside them | 209 fF |
| ramis_bias | `layout/ramis_bias.py` | 67.3 x 129.2 um | the 1 : 8 pair as a 3 x 3 common centroid inside a ring of dummies, the rhigh resistor as four bent segments in a row with a dummy segment at each end | 419 fF |
| ramis_div | `layout/ramis_div.py` | 170.6 x 71.9 um | every rhigh strip of the string (136, from the unit counts of `tools/write_divider.py`) in one array in one direction, the npn leg's, plain leg's and bottom leg's strips interleaved, a dummy at each end; the npn13G2 from the kit's cell library, the switches and the speed-up MIM beside the array | 1176 fF |
| ramis_out | `layout/ramis_out.py` | 95.3 x 111.2 um | the ready timer's mirror pair side by side, the timer and hold MIM capacitors in one row, the thick-oxide xkn with its marker and spacing | 721 fF |

Each script places the kit's PCells one at a time and draws the straps, vias, wells and substrate ties itself. Every gate runs in one direction, and ptap1 rows keep every N+ area within 20 um of a substrate tie. Every cell is DRC clean in the kit's KLayout deck and matches its schematic in signoff's LVS. Each has a configuration of its own that signs it off alone on its extracted netlist: `signoff/ramis_ref.toml` (line_sensitivity_extracted, ref_line), `signoff/ramis_cmp.toml` (comparator_stability_extracted, benches/cmp_alone.sp, the comparator alone with Gear order 2, seeded input noise and the input stage of ramis_out as its load), `signoff/ramis_bias.toml` (bias_startup_extracted, bias_start), `signoff/ramis_div.toml` (falling_threshold_dc_extracted, div_dc with the extracted reference, at 0, 27 and 70 C) and `signoff/ramis_out.toml` (powerup_hold_extracted, benches/out_hold.sp: ramis_out with ramis_bias and its comparator input at "supply good" through 100 kOhm, on ramps of 100 us and 10 ms). `tools/layout_rules.py` measures LU.b and the wide-metal spacing rules on every GDS file (`make rules`). The layouts are short scripts that run in seconds (`make gds`), so the trim and the 3.3 V threshold, which change the divider and the top cell, redraw them from the same counts.

In `signoff/ramis.toml` all five cells carry their layout, so every whole-circuit row simulates five extracted netlists. Two of them are written back into a simulation-friendly form, each by a tool with its tests, and signoff checks that each still matches the schematic and holds at least half of Magic's capacitance. Magic writes each of the reference's 1678 fingers as a device of its own; `tools/group_fingers.py --merge` writes them back as the schematic's instances, and each group of equal instances at least 0.5 um long (M2, M3, M4 and M5) as one instance with the kit's multiplier m, 24 devices in all with their shares of the junction areas and all of Magic's capacitance. The kit scales its threshold mismatch with m, but draws one length error for each instance, which is as good as one for each copy only on long devices, so M1 keeps its 16 instances. Magic writes each of the divider's 138 rhigh strips as a device and its body as a floating net, which made the trip deck take 7.2 minutes a run; `tools/group_strings.py` writes the strips back as the schematic's pieces of up to eight units, each body's capacitance on its own strip and each inner net's capacitance on its piece's ends by place, 1078 of Magic's 1176 fF, and gives the npn13G2 the schematic's selft=0. The block configurations judge Magic's netlists as written. The wire loads between blocks in `cells/ramis.spice` (vdiv, pbias, cmp, ok, sleep) are estimates that stay until the top cell is drawn; none of them lies inside a drawn block.

![Reference layout](doc/ramis_ref_layout.png)

![Comparator layout](doc/ramis_cmp_layout.png)

![Bias layout](doc/ramis_bias_layout.png)

![Divider layout](doc/ramis_div_layout.png)

![Output stage layout](doc/ramis_out_layout.png)

The PNGs are written by `make layout-plots` (`layout/plot.py`).

## Tools and set-up

The project needs:
- `signoff`, the sign-off command on this machine. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
- ngspice 45 with the OSDI models of the kit.
- The IHP SG13G2 PDK under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`).
- KLayout with the kit's PCell library, and Magic and netgen for signoff's extraction and LVS.
- Python 3 with numpy, scipy, pytest, matplotlib and the klayout module (`python3 -m pip install numpy scipy pytest matplotlib klayout`).

On a fresh machine two commands do the set-up and the checks:

```
make function   # the drawn blocks, then the whole circuit at typical: thresholds and every reset event
make check      # the tests, the layout rules, then signoff run on every configuration in signoff/
```

`make gds` builds the layouts into `build/gds/`, which is never committed. `make crossings` runs the shortest bench of each block at the crossings of the ranges that the sign-off corners leave out (`benches/crossings.toml`, results in `doc/crossings.md`). `make vth-sweep` repeats the sg13_lv threshold sweep that sets the reference's device order (about 4 minutes on 2 cores). `make vfall-plot` runs the reference and divider at DC over corners and temperature and writes `doc/vfall_temp.png`. `make model` runs the trip-point model bench at typical (1.6 minutes on one core in the CI run of 0fd26c7), and `make model-corners` runs it at the three corners and prints the process spread of the falling threshold. `make datasheet-plots` runs the idd bench at tt, ss_cold and ff_hot over supplies of 1.14 to 1.26 V (15 runs, about 4 minutes on 2 cores) and then `tools/plot_datasheet.py`, which writes the datasheet's `doc/datasheet_*.png` from that sweep and from the spec folder of the last `make signoff`, with the model's mismatch spread over the histogram when `MODEL_JSON` names the model's output. The committed PNGs come from the CI run of 0fd26c7, its model run and an idd sweep of the same circuit, all with the five blocks extracted, and each title names its run. `bash .ci/run` is what CI runs: it installs the Python packages, runs `make check` and prints `signoff/pending`. On 8 cores it took 25 minutes and 137.5 minutes of CPU (the CI run above), most of it the whole-circuit configuration, so 2 cores need about 70 minutes. `make function` runs the trip deck at tt (three temperatures) and the function deck at tt and at 70 C, about 4 minutes on 8 cores by the bench table's times.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file, and the top level `ramis.spice` with wiring and estimated wire loads |
| layout/ | the klayout.db scripts of the five drawn blocks, and the PNG writer |
| benches/ | ngspice decks, one for each figure, `measure.py`, which reads the waveforms that the whole-circuit decks write, and the crossings configuration |
| signoff/ | `ramis.toml` (the whole circuit), one configuration for each drawn block and `ramis_macro.toml`, the copies of the locked limits, and the pending list |
| model/ | the trip-point model, which simulates the blocks and the trip deck's circuit at a corner (`doc/model.md`) |
| tools/ | the threshold sweep, the generator of `cells/ramis_div.spice`, the layout rule measurement, the finger grouping of the extracted reference, the strip grouping of the extracted divider and the datasheet plots |
| tests/ | pytest tests of the measurements, the model, the sweep, the rule measurement, the finger and strip groupings and the datasheet plots, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| doc/ | design notes and plots |

Simulations run with `method=gear maxord=1 reltol=1e-5 cshunt=1e-16 rshunt=1e14`, and every whole-circuit deck takes internal steps of 0.5 us at most. PSP103 as compiled for ngspice has no Newton voltage limiting, so a long first step over a switching event can send the iterate tens of volts astray and stop the run with "timestep too small". `doc/failures.md` records how that was found, and the trials of tolerance and step that set these options. The whole-circuit stability deck runs with backward Euler as well, because the second-order Gear method stopped some of its runs. The comparator alone (`signoff/ramis_cmp.toml`) runs with Gear order 2.
