# Polarity asymmetry mismatch budget

Every hogpulse pulse uses both the push and the pull side of the combiner. Data 1 sends the pull kick first and the push kick half a tank period later, and data 0 the reverse, so both polarities are made by the same devices. The specification's asymmetry row holds the signed peak-to-peak asymmetry, 100 (Vpp data-1 - Vpp data-0) / mean, worst of the three amplitude codes, within ±6 % at mean ± 3 sigma of the fixed-seed mismatch run at tt. This note splits that spread by block.

## Method

We ran the `mismatch` bench of signoff/hogpulse.toml at tt with 10 samples, which are the fixed seeds 1 to 10 (the first 10 of the row's 30). Every figure here is from the schematic at tt. The runs used a scratch copy of the design as it stood a few changes before this revision: tank coil 1.9 nH, fixed trims of code 4 and 0.79 V at every corner, and the vmid divider at 100 uA. The timing path that dominates the spread is the same in this revision. cap_bank and tunable_resistor were simulated as schematics too, because their layout keys were taken out of the scratch configuration, as was the planted fault. Every other setting is the project's own.

In each scratch copy, every sg13_lv_nmos and sg13_lv_pmos instance of every block except the one under test carries mm_ok=0, which leaves it out of the mismatch draw. The reference run keeps mismatch in every block, and the "no block" run has mm_ok=0 on every MOS device. The kit's resistors and MIM capacitors keep their mismatch in every run, which is the 0.1 % sigma of the "no block" row. With no MOS mismatch the schematic sits at -2.2 % (asym_pct), and this offset is in every row below.

## Results

Each cell gives the mean and sigma in %, over 10 samples. The share is the block's variance over the reference variance, for asym_pct and codes 11, 10 and 01.

| Mismatch in | asym_pct | asym_11_pct | asym_10_pct | asym_01_pct | Share (worst, 11, 10, 01) |
|---|---|---|---|---|---|
| every block (reference) | -0.18 / 4.63 | -0.64 / 2.49 | -0.50 / 3.46 | 0.14 / 4.46 | 100, 100, 100, 100 % |
| no block | -2.17 / 0.10 | -1.88 / 0.08 | -2.17 / 0.10 | -1.99 / 0.08 | 0, 0, 0, 0 % |
| impulse_generator | -2.21 / 3.44 | -2.01 / 2.60 | -2.29 / 2.99 | -1.97 / 3.57 | 55, 109, 75, 64 % |
| bias | -2.18 / 0.70 | -1.94 / 0.63 | -2.18 / 0.70 | -2.10 / 0.71 | 2, 6, 4, 3 % |
| combiner | -2.16 / 0.17 | -1.88 / 0.14 | -2.16 / 0.17 | -1.95 / 0.10 | 0, 0, 0, 0 % |
| output_buffer | -2.18 / 0.10 | -1.89 / 0.10 | -2.18 / 0.10 | -2.00 / 0.10 | 0, 0, 0, 0 % |
| onoff_control | -2.18 / 0.10 | -1.88 / 0.10 | -2.18 / 0.10 | -2.01 / 0.08 | 0, 0, 0, 0 % |
| tunable_resistor | -2.16 / 0.06 | -1.85 / 0.10 | -2.16 / 0.06 | -2.00 / 0.08 | 0, 0, 0, 0 % |
| cap_bank | -2.18 / 0.08 | -1.88 / 0.09 | -2.18 / 0.08 | -2.00 / 0.07 | 0, 0, 0, 0 % |

The impulse_generator was then split by device group, with mismatch in that group alone.

| Mismatch in (impulse_generator) | Devices | asym_pct | asym_11_pct | asym_10_pct | asym_01_pct | Share (worst, 11, 10, 01) |
|---|---|---|---|---|---|---|
| data latch, side select, kick delay | 40 | -2.55 / 1.59 | -2.25 / 1.37 | -2.50 / 1.53 | -2.29 / 1.80 | 12, 30, 20, 16 % |
| data latch and side select only | 22 | -2.17 / 0.10 | -1.87 / 0.14 | -2.17 / 0.10 | -1.97 / 0.08 | 0, 0, 0, 0 % |
| width ramps, spacing ramp, ramp mirror | 27 | -2.00 / 2.36 | -2.07 / 1.76 | -2.23 / 1.96 | -1.87 / 2.38 | 26, 50, 32, 28 % |
| first and second width ramps only | 16 | -1.93 / 1.20 | -1.65 / 1.27 | -1.93 / 1.20 | -1.77 / 1.14 | 7, 26, 12, 6 % |
| kick formers, kick merge, drivers | 42 | -1.93 / 0.42 | -1.66 / 0.56 | -1.93 / 0.42 | -1.78 / 0.39 | 1, 5, 1, 1 % |

At mean ± 3 sigma the reference spans -14.1 % to +13.7 %, so the row is missed by a wide margin. The impulse_generator alone gives -12.5 % to +8.1 %. The other six blocks together add up to a sigma of 0.74 % in quadrature, which would leave -4.4 % to 0.0 %.

## What dominates

The spread is almost all in the timing of the impulse_generator. The combiner, whose push and pull units are shared by both polarities, adds almost nothing, so the cancellation by kick order works for the current sources and switches. Within the impulse_generator, the kick formers, the merge gates and the drivers are small, and so are the data latch and side select. Taking the split runs by difference, the spacing ramp with its short-channel mirror (xk1p, xk1n, xg1p to xg4n) carries a sigma of about 2.0 %, the kick delay with its starve bias (xk2p, xk2n, xa11p to xa24n) about 1.6 %, and the two width ramps (xw1p to xw9n) 1.2 %. These are the smallest devices in the timing path, for example the single 0.5u x 0.3u diode xk1n that sets every ramp current and the 1u x 0.5u starve diode xk2n. The bias block's 0.7 % fits the same picture, because it sets the starve reference vsp for the kick delay and the ramp mirror. The spacing and kick delay figures come from differences of runs and were not simulated on their own.

## Caveats

Ten samples give a sigma to within about -27 % and +65 % (90 % interval), so the shares are rough. The block variances add up to 58 % of the reference variance for asym_pct (116, 79 and 67 % for codes 11, 10 and 01). Most of the gap is sample 5 of the reference run (+11.9 %). Without it the reference would read -1.52 ± 1.93 %. The same seed does not give a device the same draw in every copy, because the per-sample deltas of the blocks do not add up to those of the reference, so only variances can be compared across runs, never single samples. Not run: the remaining 20 seeds of the row, other corners, the extracted cap_bank and tunable_resistor, and the spacing ramp, its mirror and the kick delay each on their own.

## Attempts on the timing path

Three changes have been measured against the row so far. The first is in the product, the other two were run on scratch copies and not taken.

| Attempt | Change | Run | asym_pct, mean and sigma | 3 sigma range |
|---|---|---|---|---|
| 1 | Local starve diodes and tails held high in both timing blocks (the pulse-history repair) | whole `signoff run`, 30 samples, 37c1cf2 | -2.3 %, 2.8 % | -10.7 to +6.1 % |
| 2 | Ramp mirror diode xk1n grown from one 0.5u x 0.3u finger to four, with 40 uA from a 16u x 1u xk1p, ramp currents unchanged | `signoff sim ... mismatch --samples 10`, scratch copy | +0.8 %, 2.6 % | |
| 3 | As 2, and the starve diode xk2n doubled to two 1u x 0.5u fingers at 40 uA | as 2 | +1.3 %, 3.2 % | |
| 2a020a6 | Attempt 1 with the later changes to the window close, attempt 3's starve diode and the long bias mirrors | whole `signoff run`, 30 samples | -1.5 %, 2.41 % | -8.7 to +5.7 % |
| present | As 2a020a6, with the drawn combiner extracted in the whole transmitter | whole `signoff run`, 30 samples, 57615c5 | -1.4 %, 1.67 % | -6.4 to +3.6 % |

The extracted combiner also changes the order of the devices in the netlist, which gives every device other random numbers for the same seed, so part of the fall from 2.41 to 1.67 % sigma may come from the draw rather than the circuit. It has not been separated. Attempts 2 and 3 ran on samples 1 to 10 with reltol 3e-4, against -1.0 % and 2.9 % for the same ten samples in attempt 1's run. Sample 5 stays the largest (+6.4 % in attempt 1, +6.7 and +8.2 % here), so the larger diodes did not remove what drives it, and with ten samples a sigma is only known to about -27 % and +65 %. The extra 30 uA of each would have cost about 0.4 pJ a pulse. The starve diode of attempt 3 (xk2n in two fingers, with xk2p at 16u x 1u for 40 uA) later went into the product to settle the kick delay's starve line at ss_hot (see the note on the pulse history), so the row's present figure includes it. Attempt 2 also moved the pulse at ss_hot (pulse bench, scratch copy): the lower band edge fell from 3.14 to 3.07 GHz, below the specification's 3.1 GHz, and the narrow band widened from 1.24 to 1.29 GHz. Why was not looked into. The row stays open after these three attempts. The next step is to find the device behind samples 5 and 12 by moving one device group at a time out of the draw on those two seeds, and to take the nominal offset of about -2 % out of the mean. Where that offset comes from has not been shown.
