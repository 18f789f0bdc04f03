# Corner crossings

The signed-off corners put every slow factor together (ss_hot: ss transistors, 1.08 V, 85 C, slow passives) and every fast one together (ff_cold: ff, 1.32 V, -40 C, fast passives). The specification's supply range of 1.08 to 1.32 V and temperature range of -40 to 85 C also allow corners in between, where the factors pull against each other. We ran the whole transmitter's pulse and burst benches and each block's own shortest bench once at four such crossings, outside CI, with `make crossings`. Every figure below comes from the run at commit eda09ad.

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

`make crossings` takes about 40 minutes on 3 cores (JOBS, 3 by default) and does three steps:

1. benches/search_trims.py runs the pulse bench's whole-range trim search at the four crossings only and writes benches/trims_crossings.csv.
2. One `signoff sim` runs for each bench and corner on one core, JOBS of them at a time, with HOGPULSE_TRIMS pointing at that table. The benches are pulse and burst for the whole transmitter, and the blocks' own kicks (combiner), resistor (tunable_resistor) and bank (cap_bank).
3. benches/crossings_table.py collects the row lines that signoff printed into doc/crossings.csv.

The verdicts are signoff's own. The table script copies them and judges nothing, and a row that a run did not print is written as not run or no figure, which counts as not met. Note that `signoff sim` ends non-zero whenever a row misses, so the Makefile ignores its exit status and the table is read from the rows. The combiner's row is a 30-sample mismatch row, and `--corner` runs those 30 samples at the crossing.

These are `signoff sim` runs, which signoff itself marks as not a sign-off. They run no DRC, LVS or fault and read no pending list, so a miss here stands as measured.

## Trims

| Corner | Capacitor code | Width (V) | Pulse centre (GHz) |
|---|---|---|---|
| ss_cold | 0 | 0.608 | 3.869 |
| ff_hot | 11 | 0.844 | 4.099 |
| ss_hot_bcs | 2 | 0.810 | 4.098 |
| ff_cold_wcs | 4 | 0.536 | 4.092 |

The centres are those of the search's single pulses at the chosen capacitor code, amplitude code 11 and width at vdd (pulse bench, extracted bank and resistor).

## Results

The pulse and burst figures come from the schematic with the extracted cap_bank and tunable_resistor. The bank and resistor figures are from their extracted netlists, and the combiner's from its schematic, because it is not drawn yet. The limits are the specification's and our own rows of the signed-off configurations, unchanged. The combiner's figure is the worst end of mean plus or minus 3 sigma over 30 fixed-seed samples.

| Bench | Row | Limit | Unit | ss_cold | ff_hot | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|---|---|
| pulse | band_low | at least 3.1 | GHz | 3.018 missed | 3.297 met | 3.260 met | 3.203 met |
| pulse | band_high | at most 5.1 | GHz | 4.729 met | 4.871 met | 4.874 met | 4.812 met |
| pulse | bw_wide | at least 1.4 | GHz | 1.543 met | 1.476 met | 1.487 met | 1.484 met |
| pulse | bw_narrow | at most 1.3 | GHz | 1.346 missed | 1.111 met | 1.248 met | 1.168 met |
| pulse | vpp_top | at least 250 | mV | 310.9 met | 267.7 met | 315.4 met | 512.4 met |
| pulse | asym_corners | stretch, no limit | % | +10.75 | -9.10 | +4.94 | -2.80 |
| pulse | trim_table | at most 0 | | 0 met | 0 met | 0 met | 0 met |
| pulse | first_pulse_delay | -3 to 3 | ps | 1.90 met | 0.01 met | 0.51 met | -0.06 met |
| pulse | first_pulse_vpp | -1 to 1 | % | -1.005 missed | 1.260 missed | 0.896 met | -0.431 met |
| pulse | polarity_lag | -5 to 5 | ps | -6.66 missed | -5.09 missed | -1.33 met | 3.21 met |
| pulse | polarity_sum | at least 20 | dB | 12.70 missed | 13.28 missed | 19.95 missed | 15.37 missed |
| pulse | cap_code_margin | 1 to 14 | | 0 missed | 11 met | 2 met | 4 met |
| burst | function | at least 6 | bits | 6 met | 6 met | 6 met | 6 met |
| kicks | push_pull_match | -3 to 3 | % | -97.7 missed | 14.6 missed | -85.1 missed | 38.2 missed |
| resistor | width_range | at least 20 | | 392 met | 145 met | 139 met | 501 met |
| bank | trim_range | at least 12 | % | 14.97 met | 13.22 met | 12.90 met | 15.23 met |

The transmitter keeps working at every crossing. All six burst bits are right everywhere, although the weakest slot's correlation with the reference pair drops to 0.85 at ff_hot (0.97 to 0.98 at the other crossings). The bank and the resistor hold their rows everywhere, and the bank's range comes closest at ss_hot_bcs (12.9 % against 12 %).

## Misses

The following rows are missed at a crossing. No circuit was changed for them.

- At ss_cold the pulse centre is 3.87 GHz even at capacitor code 0, the top of the bank, so the search stops there (cap_code_margin) and the lower -10 dB edge of the wide pulse falls to 3.02 GHz against the specification's 3.1 GHz. The narrow band is 1.35 GHz against the specification's 1.3 GHz (worst at amplitude code 01). Both are binding rows of the specification. The kicks come later and further apart than at ss_hot. In the burst bench's reference run the second kick follows the first by 114 ps (data 1) and 203 ps (data 0) at ss_cold, against 86 ps and 171 ps at ss_hot (50 % crossings of kick_down and kick_up_b, ss_hot from a scratch burst run at the signed-off trims). This is the kick spacing problem of doc/failure_kick_spacing.md, and it is worse at ss_cold than at ss_hot. We expect the rise of the gates' thresholds in the cold to be the cause, but it has not been traced further.
- The polarity lag misses at ss_cold (-6.66 ps) and just misses at ff_hot (-5.09 ps), against 5 ps.
- The first pulse after 200 ns of idle misses its 1 % peak-to-peak row at ss_cold (-1.005 %) and ff_hot (+1.26 %).
- The sum of a steady data-1 and data-0 pulse misses at every crossing, from 12.7 dB at ss_cold to 19.95 dB at ss_hot_bcs, against 20 dB. It already misses at the signed-off corners (17.2 to 20.0 dB) and stands in signoff/pending.
- The combiner's push and pull kick charges miss their 3 % row at every crossing. At the ss crossings the push kick carries less than half the pull kick's charge (0.073 to 0.097 pC against 0.175 to 0.213 pC at ss_cold over the 30 samples). The row misses at tt too and stands in signoff/pending, and it is judged at tt alone in CI. A scratch run of the same bench with 30 samples at the signed-off ss_hot and ff_cold gave -84 to -51 % and +10 to +37 %, so the crossings do not cause this spread.
- The process-corner asymmetry, a stretch row that is reported and not bound, reaches +10.8 % at ss_cold and -9.1 % at ff_hot, against -2.9 to +0.7 % at the signed-off corners.

## Run time

Measured on the shared 8-core machine while other simulations were running, with at most 3 cores for this target.

| Part | Wall (min) | Cores | Core-minutes |
|---|---|---|---|
| Trim search, four corners | 22.0 | 3, then 1 for the last corner | 42.8 (9.3 to 12.6 a corner) |
| pulse bench, four runs | | 1 a run | 33.3 (7.4 to 9.9 a run) |
| burst bench, four runs | | 1 a run | 11.7 (2.6 to 3.3 a run) |
| kicks bench, four runs of 30 samples | | 1 a run | 6.1 |
| bank and resistor benches, eight runs | | 1 a run | 0.9 |
| All benches after the search | 17.5 | 3 | 51.9 |
| make crossings | 39.5 | 3 | 94.7 |
