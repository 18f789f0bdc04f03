# Corner crossings

The signed-off corners put every slow factor together (ss_hot: ss transistors, 1.08 V, 85 C, slow passives) and every fast one together (ff_cold: ff, 1.32 V, -40 C, fast passives). The specification's supply range of 1.08 to 1.32 V and temperature range of -40 to 85 C also allow corners in between, where the factors pull against each other. We ran the whole transmitter's pulse and burst benches and each block's own shortest bench once at four such crossings per configuration, outside CI, with `make crossings`. Every figure below comes from the run at commit db73d09, whose circuits are those of 57615c5 (long bias mirrors, window closing about 3 ns after the kick, the whole transmitter on the extracted combiner). The header of doc/crossings.csv says "with uncommitted changes" because the run itself rewrites benches/trims_crossings.csv.

## Corners

| Corner | Process | Supply (V) | Temperature (C) | res, cap, hbt | Differs from |
|---|---|---|---|---|---|
| sf | sf | 1.20 | 27 | typical | tt in its skew (whole transmitter only) |
| ss_cold | ss | 1.08 | -40 | wcs | ss_hot in temperature (blocks only) |
| ff_hot | ff | 1.08 | 85 | bcs | ff_cold in supply and temperature |
| ss_hot_bcs | ss | 1.08 | 85 | bcs | ss_hot in its passives |
| ff_cold_wcs | ff | 1.32 | -40 | wcs | ff_cold in its passives |

The two supply and temperature crossings keep the passives of their process's signed-off corner. For passives against transistors we kept the transistors, supply and temperature of the matching signed-off corner and swapped only the passives. Each crossing then differs from a signed-off corner in one respect, so a miss can be traced back to it. We found no reason to take other transistor extremes. The design has no HBT, and hbt simply follows res and cap.

## Since the corners changed

The whole transmitter now signs off ss_cold in place of sf, and the combiner signs off sf and fs as well. So the crossings are split by configuration. signoff/crossings/corners.toml holds the three crossings common to every configuration (ff_hot, ss_hot_bcs and ff_cold_wcs). The whole transmitter's crossing configuration adds sf (signoff/crossings/sf.toml), and the three block configurations add ss_cold (signoff/crossings/ss_cold.toml). The whole transmitter's figures at ss_cold now come from its own corner in CI, and its misses are in signoff/pending.

## Running the crossings

signoff/crossings/ holds one configuration per block (hogpulse, combiner, tunable_resistor and cap_bank). Each one includes the block's signed-off configuration and the crossing corners that its own corners lack, so the benches, rows, limits and SPICE options are exactly the signed-off ones. The folder is not in the Makefile's list of configurations, so `make test` and CI never run it.

`make crossings` takes about 20 minutes on 3 cores (JOBS, 3 by default) and does three steps:

1. benches/search_trims.py runs the pulse bench's whole-range trim search at the whole transmitter's four crossings only and writes benches/trims_crossings.csv.
2. One `signoff sim` runs for each bench and corner on one core, JOBS of them at a time, with HOGPULSE_TRIMS pointing at that table. The benches are pulse and burst for the whole transmitter, and the blocks' own kicks (combiner), resistor (tunable_resistor) and bank (cap_bank).
3. benches/crossings_table.py collects the row lines that signoff printed into doc/crossings.csv.

The verdicts are signoff's own. The table script copies them and judges nothing, and a row that a run did not print is written as not run or no figure, which counts as not met. Note that `signoff sim` ends non-zero whenever a row misses, so the Makefile ignores its exit status and the table is read from the rows. The combiner's row is a 30-sample mismatch row, and `--corner` runs those 30 samples at the crossing.

These are `signoff sim` runs, which signoff itself marks as not a sign-off. They run no DRC, LVS or fault and read no pending list, so a miss here stands as measured.

## Trims

| Corner | Capacitor code | Width (V) | Pulse centre (GHz) |
|---|---|---|---|
| sf | 3 | 0.750 | 4.107 |
| ff_hot | 10 | 0.844 | 4.104 |
| ss_hot_bcs | 2 | 0.844 | 4.106 |
| ff_cold_wcs | 2 | 0.536 | 4.103 |

The centres are those of the search's single pulses at the chosen capacitor code, amplitude code 11 and width at vdd (pulse bench, extracted combiner, bank and resistor).

## Results

The pulse and burst figures come from the schematic with the extracted combiner, cap_bank and tunable_resistor. The blocks' own figures are from their extracted netlists. The limits are the specification's and our own rows of the signed-off configurations, unchanged. The combiner's figure is the worst end of mean plus or minus 3 sigma over 30 fixed-seed samples.

| Bench | Row | Limit | Unit | sf | ss_cold | ff_hot | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|---|---|---|
| pulse | band_low | at least 3.1 | GHz | 3.270 met | signed off | 3.307 met | 3.280 met | 3.219 met |
| pulse | band_high | at most 5.1 | GHz | 4.914 met | signed off | 4.881 met | 4.904 met | 4.899 met |
| pulse | bw_wide | at least 1.4 | GHz | 1.504 met | signed off | 1.456 met | 1.493 met | 1.528 met |
| pulse | bw_narrow | at most 1.3 | GHz | 1.205 met | signed off | 1.141 met | 1.239 met | 1.227 met |
| pulse | vpp_top | at least 250 | mV | 438.9 met | signed off | 327.6 met | 327.5 met | 551.5 met |
| pulse | asym_corners | stretch, no limit | % | -1.23 | signed off | -5.45 | +3.22 | -1.07 |
| pulse | trim_table | at most 0 | | 0 met | signed off | 0 met | 0 met | 0 met |
| pulse | first_pulse_delay | -3 to 3 | ps | -0.08 met | signed off | -0.04 met | -0.28 met | +0.03 met |
| pulse | first_pulse_vpp | -1 to 1 | % | +0.08 met | signed off | +0.87 met | +0.79 met | -0.38 met |
| pulse | polarity_lag | -5 to 5 | ps | +0.50 met | signed off | -2.98 met | -1.08 met | +1.78 met |
| pulse | polarity_sum | at least 20 | dB | 20.35 met | signed off | 17.01 missed | 22.36 met | 15.59 missed |
| pulse | cap_code_margin | 1 to 14 | | 3 met | signed off | 10 met | 2 met | 2 met |
| burst | function | at least 6 | bits | 6 met | signed off | 6 met | 6 met | 6 met |
| kicks | push_pull_match | -3 to 3 | % | signed off | -68.0 missed | -9.3 missed | -75.3 missed | +23.0 missed |
| resistor | width_range | at least 20 | | signed off | 392 met | 145 met | 139 met | 501 met |
| bank | trim_range | at least 12 | % | signed off | 15.61 met | 13.74 met | 13.41 met | 15.89 met |

The transmitter keeps working at every crossing. All six burst bits are right everywhere. The bank and the resistor hold their rows everywhere, and the bank's range comes closest at ss_hot_bcs (13.4 % against 12 %).

## Misses

The following rows are missed at a crossing. No circuit was changed for them. sf, which was a signed-off corner of the whole transmitter before, meets every row there.

- The sum of a steady data-1 and data-0 pulse misses at two crossings, 17.0 dB at ff_hot and 15.6 dB at ff_cold_wcs, against 20 dB, and is met at sf (20.4 dB) and ss_hot_bcs (22.4 dB). It already misses at four of the signed-off corners and stands in signoff/pending.
- The combiner's push and pull kick charges miss their 3 % row at every crossing, although the row is met at tt. The row's figure is the mean plus or minus 3 sigma, and the mean parts from zero over the corners because the PMOS unit sources run in triode and the two gate chains stretch the kicks differently (doc/failure_combiner_push_pull_spread.md). At the ss crossings the push kick carries far less charge than the pull kick.
- The process-corner asymmetry, a stretch row that is reported and not bound, reaches +3.2 % at ss_hot_bcs and -5.4 % at ff_hot, against -1.4 to +1.5 % at the signed-off corners.

The earlier run of this target, on the circuit before the fitted bias mirrors and the shorter window, also missed the lag and the first pulse's peak-to-peak at ff_hot. Both are met now.

## Run time

Measured on the 8-core machine with at most 3 cores for this target, while other simulations used some of the rest. The trim search took 12.3 minutes of wall time and the benches after it 12.7 minutes, 25 minutes in all.
