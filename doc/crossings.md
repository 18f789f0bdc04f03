# Corner crossings

The signed-off corners put every slow factor together (ss_hot: ss transistors, 1.08 V, 85 C, slow passives) and every fast one together (ff_cold: ff, 1.32 V, -40 C, fast passives). The specification's supply range of 1.08 to 1.32 V and temperature range of -40 to 85 C also allow corners in between, where the factors pull against each other. We ran the whole transmitter's pulse and burst benches and each block's own shortest bench once at four such crossings, outside CI, with `make crossings`. Every figure below comes from the run at commit 7ac07ba, whose circuits are those of 2a020a6 (long bias mirrors, pull sources centred, window closing about 3 ns after the kick). The header of doc/crossings.csv says "with uncommitted changes" because the run itself rewrites benches/trims_crossings.csv. The whole transmitter ran the combiner's schematic, as CI did at that commit, and the combiner's own bench ran its extracted netlist. Since then the whole transmitter runs the extracted combiner, whose routing and pull sources changed after the run, and the bank's fixed capacitor shrank to make up for the combiner's tank wiring, so these figures are not yet of the present circuit.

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
| ss_cold | 0 | 0.608 | 3.910 |
| ff_hot | 10 | 0.810 | 4.103 |
| ss_hot_bcs | 3 | 0.878 | 4.105 |
| ff_cold_wcs | 2 | 0.536 | 4.107 |

The centres are those of the search's single pulses at the chosen capacitor code, amplitude code 11 and width at vdd (pulse bench, extracted bank and resistor).

## Results

The pulse and burst figures come from the schematic with the extracted cap_bank and tunable_resistor. The bank, resistor and combiner figures are from their extracted netlists. The limits are the specification's and our own rows of the signed-off configurations, unchanged. The combiner's figure is the worst end of mean plus or minus 3 sigma over 30 fixed-seed samples.

| Bench | Row | Limit | Unit | ss_cold | ff_hot | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|---|---|
| pulse | band_low | at least 3.1 | GHz | 3.066 missed | 3.311 met | 3.263 met | 3.217 met |
| pulse | band_high | at most 5.1 | GHz | 4.744 met | 4.877 met | 4.890 met | 4.885 met |
| pulse | bw_wide | at least 1.4 | GHz | 1.512 met | 1.457 met | 1.477 met | 1.529 met |
| pulse | bw_narrow | at most 1.3 | GHz | 1.298 met | 1.142 met | 1.209 met | 1.225 met |
| pulse | vpp_top | at least 250 | mV | 299.4 met | 299.6 met | 320.4 met | 536.9 met |
| pulse | asym_corners | stretch, no limit | % | +9.34 | -7.19 | +3.11 | -1.85 |
| pulse | trim_table | at most 0 | | 0 met | 0 met | 0 met | 0 met |
| pulse | first_pulse_delay | -3 to 3 | ps | -0.31 met | +0.05 met | -0.25 met | -0.00 met |
| pulse | first_pulse_vpp | -1 to 1 | % | -0.18 met | +1.43 missed | +0.95 met | -0.36 met |
| pulse | polarity_lag | -5 to 5 | ps | -7.20 missed | -6.72 missed | +1.27 met | +1.41 met |
| pulse | polarity_sum | at least 20 | dB | 12.22 missed | 12.23 missed | 19.43 missed | 15.73 missed |
| pulse | cap_code_margin | 1 to 14 | | 0 missed | 10 met | 3 met | 2 met |
| burst | function | at least 6 | bits | 6 met | 6 met | 6 met | 6 met |
| kicks | push_pull_match | -3 to 3 | % | -80.0 missed | -9.1 missed | -84.5 missed | +23.0 missed |
| resistor | width_range | at least 20 | | 392 met | 145 met | 139 met | 501 met |
| bank | trim_range | at least 12 | % | 14.96 met | 13.22 met | 12.89 met | 15.23 met |

The transmitter keeps working at every crossing. All six burst bits are right everywhere. The bank and the resistor hold their rows everywhere, and the bank's range comes closest at ss_hot_bcs (12.9 % against 12 %).

## Misses

The following rows are missed at a crossing. No circuit was changed for them.

- At ss_cold the pulse centre is 3.91 GHz even at capacitor code 0, the top of the bank, so the search stops there (cap_code_margin) and the lower -10 dB edge of the wide pulse falls to 3.07 GHz against the specification's 3.1 GHz. That is a binding row of the specification. The narrow band is 1.298 GHz, just inside its 1.3 GHz. The kicks come later and further apart than at ss_hot. In an earlier run's burst reference the second kick followed the first by 114 ps (data 1) and 203 ps (data 0) at ss_cold, against 86 ps and 171 ps at ss_hot (50 % crossings of kick_down and kick_up_b). This is the kick spacing problem of doc/failure_kick_spacing.md, and it is worse at ss_cold than at ss_hot. We expect the rise of the gates' thresholds in the cold to be the cause, but it has not been traced further.
- The polarity lag misses at both supply and temperature crossings, -7.20 ps at ss_cold and -6.72 ps at ff_hot, against 5 ps. Both sit at 1.08 V.
- The first pulse after 200 ns of idle misses its 1 % peak-to-peak row at ff_hot (+1.43 %).
- The sum of a steady data-1 and data-0 pulse misses at every crossing, from 12.2 dB at ss_cold and ff_hot to 19.4 dB at ss_hot_bcs, against 20 dB. It already misses at the signed-off corners and stands in signoff/pending.
- The combiner's push and pull kick charges miss their 3 % row at every crossing, although the row is met at tt. The row's figure is the mean plus or minus 3 sigma, and the mean parts from zero over the corners because the PMOS unit sources run in triode and the two gate chains stretch the kicks differently (doc/failure_combiner_push_pull_spread.md). At the ss crossings the push kick carries far less charge than the pull kick.
- The process-corner asymmetry, a stretch row that is reported and not bound, reaches +9.3 % at ss_cold and -7.2 % at ff_hot, against -2.4 to -1.7 % at the signed-off corners.

## Run time

Measured on the shared 8-core machine while other simulations were running, with at most 3 cores for this target. The trim search took 10.1 minutes of wall time and the benches after it 11.3 minutes, 21.4 minutes in all, or about 60 core-minutes.
