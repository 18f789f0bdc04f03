# Corner crossings

The signed-off corners put every slow factor together (ss_hot: ss transistors, 1.08 V, 85 C, slow passives) and every fast one together (ff_cold: ff, 1.32 V, -40 C, fast passives). The specification's supply range of 1.08 to 1.32 V and temperature range of -40 to 85 C also allow corners in between, where the factors pull against each other. We ran the whole transmitter's pulse and burst benches and each block's own shortest bench once at four such crossings, outside CI, with `make crossings`. Every figure below comes from the run at commit 3a03e03, whose circuits are those of 4aa90a3 (earlier window close, 40 uA kick-delay starve diode). The header of doc/crossings.csv says "with uncommitted changes" because the run itself rewrites benches/trims_crossings.csv. The combiner was still its schematic in that run, and the bias mirrors, the combiner's pull sources and the window's close delay changed after it, so the figures are those of the earlier circuit.

## Corners

| Corner | Process | Supply (V) | Temperature (C) | res, cap, hbt | Differs from |
|---|---|---|---|---|---|
| ss_cold | ss | 1.08 | -40 | wcs | ss_hot in temperature |
| ff_hot | ff | 1.08 | 85 | bcs | ff_cold in supply and temperature |
| ss_hot_bcs | ss | 1.08 | 85 | bcs | ss_hot in its passives |
| ff_cold_wcs | ff | 1.32 | -40 | wcs | ff_cold in its passives |

The two supply and temperature crossings keep the passives of their process's signed-off corner. For passives against transistors we kept the transistors, supply and temperature of the matching signed-off corner and swapped only the passives. Each crossing then differs from a signed-off corner in one respect, so a miss can be traced back to it. We found no reason to take other transistor extremes. The design has no HBT, and hbt simply follows res and cap.

## Running the crossings

signoff/crossings/ holds one configuration per block (hogpulse, combiner, tunable_resistor and cap_bank). Each one includes the block's signed-off configuration and signoff/crossings/corners.toml, so the benches, rows, limits and SPICE options are exactly the signed-off ones, and the four corners are added to its own. The folder is not in the Makefile's list of configurations, so `make test` and CI never run it.

`make crossings` takes about 20 minutes on 3 cores (JOBS, 3 by default) and does three steps:

1. benches/search_trims.py runs the pulse bench's whole-range trim search at the four crossings only and writes benches/trims_crossings.csv.
2. One `signoff sim` runs for each bench and corner on one core, JOBS of them at a time, with HOGPULSE_TRIMS pointing at that table. The benches are pulse and burst for the whole transmitter, and the blocks' own kicks (combiner), resistor (tunable_resistor) and bank (cap_bank).
3. benches/crossings_table.py collects the row lines that signoff printed into doc/crossings.csv.

The verdicts are signoff's own. The table script copies them and judges nothing, and a row that a run did not print is written as not run or no figure, which counts as not met. Note that `signoff sim` ends non-zero whenever a row misses, so the Makefile ignores its exit status and the table is read from the rows. The combiner's row is a 30-sample mismatch row, and `--corner` runs those 30 samples at the crossing.

These are `signoff sim` runs, which signoff itself marks as not a sign-off. They run no DRC, LVS or fault and read no pending list, so a miss here stands as measured.

## Trims

| Corner | Capacitor code | Width (V) | Pulse centre (GHz) |
|---|---|---|---|
| ss_cold | 0 | 0.608 | 3.862 |
| ff_hot | 10 | 0.810 | 4.104 |
| ss_hot_bcs | 2 | 0.810 | 4.091 |
| ff_cold_wcs | 3 | 0.536 | 4.114 |

The centres are those of the search's single pulses at the chosen capacitor code, amplitude code 11 and width at vdd (pulse bench, extracted bank and resistor).

## Results

The pulse and burst figures come from the schematic with the extracted cap_bank and tunable_resistor. The bank and resistor figures are from their extracted netlists, and the combiner's from its schematic, because it was not drawn yet at that commit. The limits are the specification's and our own rows of the signed-off configurations, unchanged. The combiner's figure is the worst end of mean plus or minus 3 sigma over 30 fixed-seed samples.

| Bench | Row | Limit | Unit | ss_cold | ff_hot | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|---|---|
| pulse | band_low | at least 3.1 | GHz | 3.009 missed | 3.310 met | 3.248 met | 3.223 met |
| pulse | band_high | at most 5.1 | GHz | 4.715 met | 4.849 met | 4.872 met | 4.866 met |
| pulse | bw_wide | at least 1.4 | GHz | 1.543 met | 1.469 met | 1.490 met | 1.490 met |
| pulse | bw_narrow | at most 1.3 | GHz | 1.346 missed | 1.115 met | 1.248 met | 1.180 met |
| pulse | vpp_top | at least 250 | mV | 303.5 met | 277.9 met | 312.1 met | 525.8 met |
| pulse | asym_corners | stretch, no limit | % | +11.74 | -8.03 | +5.84 | -2.43 |
| pulse | trim_table | at most 0 | | 0 met | 0 met | 0 met | 0 met |
| pulse | first_pulse_delay | -3 to 3 | ps | -0.29 met | -0.01 met | -0.08 met | -0.11 met |
| pulse | first_pulse_vpp | -1 to 1 | % | -0.583 met | 1.169 missed | 0.948 met | -0.456 met |
| pulse | polarity_lag | -5 to 5 | ps | -7.19 missed | -4.40 met | -1.33 met | 2.68 met |
| pulse | polarity_sum | at least 20 | dB | 12.21 missed | 14.05 missed | 19.65 missed | 15.70 missed |
| pulse | cap_code_margin | 1 to 14 | | 0 missed | 10 met | 2 met | 3 met |
| burst | function | at least 6 | bits | 6 met | 6 met | 6 met | 6 met |
| kicks | push_pull_match | -3 to 3 | % | -97.7 missed | 14.6 missed | -85.1 missed | 38.2 missed |
| resistor | width_range | at least 20 | | 392 met | 145 met | 139 met | 501 met |
| bank | trim_range | at least 12 | % | 14.97 met | 13.22 met | 12.90 met | 15.23 met |

The transmitter keeps working at every crossing. All six burst bits are right everywhere. The bank and the resistor hold their rows everywhere, and the bank's range comes closest at ss_hot_bcs (12.9 % against 12 %).

## Misses

The following rows are missed at a crossing. No circuit was changed for them.

- At ss_cold the pulse centre is 3.86 GHz even at capacitor code 0, the top of the bank, so the search stops there (cap_code_margin) and the lower -10 dB edge of the wide pulse falls to 3.01 GHz against the specification's 3.1 GHz. The narrow band is 1.35 GHz against the specification's 1.3 GHz (worst at amplitude code 01). Both are binding rows of the specification. The kicks come later and further apart than at ss_hot. In the first run's burst reference the second kick follows the first by 114 ps (data 1) and 203 ps (data 0) at ss_cold, against 86 ps and 171 ps at ss_hot (50 % crossings of kick_down and kick_up_b, ss_hot from a scratch burst run at the signed-off trims). This is the kick spacing problem of doc/failure_kick_spacing.md, and it is worse at ss_cold than at ss_hot. We expect the rise of the gates' thresholds in the cold to be the cause, but it has not been traced further.
- The polarity lag misses at ss_cold (-7.19 ps) against 5 ps, and comes close at ff_hot (-4.40 ps).
- The first pulse after 200 ns of idle misses its 1 % peak-to-peak row at ff_hot (+1.17 %). In the first run, before the earlier window close, it also missed at ss_cold.
- The sum of a steady data-1 and data-0 pulse misses at every crossing, from 12.2 dB at ss_cold to 19.65 dB at ss_hot_bcs, against 20 dB. It already misses at the signed-off corners and stands in signoff/pending.
- The combiner's push and pull kick charges miss their 3 % row at every crossing. At the ss crossings the push kick carries less than half the pull kick's charge (0.073 to 0.097 pC against 0.175 to 0.213 pC at ss_cold over the 30 samples). The row misses at tt too and stands in signoff/pending, and it is judged at tt alone in CI. A scratch run of the same bench with 30 samples at the signed-off ss_hot and ff_cold gave -84 to -51 % and +10 to +37 %, so the crossings do not cause this spread.
- The process-corner asymmetry, a stretch row that is reported and not bound, reaches +11.7 % at ss_cold and -8.0 % at ff_hot, against -2.4 to +1.5 % at the signed-off corners.

## Run time

Measured on the shared 8-core machine while other simulations were running, with at most 3 cores for this target. The trim search took 9.7 minutes of wall time and the benches after it 8.5 minutes, 18.2 minutes in all, or about 55 core-minutes. The first run of the target, before the whole transmitter used the merged netlists of the drawn blocks, took 39.5 minutes and about 95 core-minutes.
