# Crossings of the ranges

The sign-off corners pair slow process with cold and low supply, and fast process with hot and high supply, with the passives, capacitors and bipolars at their matching ends. The specification's ranges allow other combinations, so we run the shortest bench of each block once at the crossings that the sign-off corners leave out. The configuration is `benches/crossings.toml`, outside signoff/ because it has no locked limits, and `make crossings` runs it. Its rows repeat the specification's limits so that `signoff sim` prints a verdict for each.

| Corner | MOS | Supply | Temperature | res, cap, hbt |
|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | typical |
| ss_cold_high | ss | 1.26 V | 0 C | wcs |
| ff_hot_low | ff | 1.14 V | 70 C | bcs |
| ss_passives_bcs | ss | 1.14 V | 0 C | bcs |
| ff_passives_wcs | ff | 1.26 V | 70 C | wcs |

## Results

From `make crossings` on the circuit of commit 0fd26c7, with all five blocks extracted as in the sign-off (the reference's fingers and the divider's strips grouped), at `reltol=1e-5`.

| Bench | Figure | tt | ss_cold_high | ff_hot_low | ss_passives_bcs | ff_passives_wcs | Limit |
|---|---|---|---|---|---|---|---|
| ref_line | ls_ppm_per_v | 2247 | 1188 | 3296 | 1275 | 3295 | at most 10000 |
| ref_start | settle_us | 21.6 | 133.8 | 2.36 | 134.5 | 2.47 | at most 200 |
| bias_start | settle_us | 2.70 | 4.06 | 1.64 | 2.43 | 2.26 | at most 10 |
| div_dc | falling_v | 0.999 | 0.992 | 0.987 | 0.992 | 0.987 | 0.93 to 1.07 |
| trip | falling_v | 0.997 | 0.988 | 0.990 | 0.988 | 0.993 | 0.93 to 1.07 |
| trip | hysteresis_mv | 34.6 | 33.4 | 35.9 | 32.4 | 35.7 | 20 to 50 |

Every row is met at every crossing. The run before, at 673b5ad on the schematic, gave the same picture with the wider hysteresis segment of that time (38.7 to 43.9 mV). The figures of the first run, before the larger reference pair, are in the section below where they matter.

## What the crossings found

The first run, with the bias pair at 2u/2u, missed bias_startup at ss_cold_high by a wide margin: 115 us against 10 us. The bias does start, but DIBL in the eight-fold device, whose drain follows the supply, raises the bias current by 10.5 % between 0.85 V and 1.26 V at ss and 0 C, so the current only came within 10 % of its final value at 0.865 V. At 4u/4u the rise is 9.0 % and the row is met with 2.99 us, so the case is kept as the row bias_startup_high_supply of the sign-off configuration. The margin there is small, about 1 % of the bias current.
