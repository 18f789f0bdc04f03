# hogpulse

hogpulse is a BPSK impulse-radio UWB transmitter IP for the 3.1 to 5.1 GHz band on IHP SG13G2 at 1.2 V. It is hand-written SPICE on sg13_lv devices. Each rising clock edge fires one pulse into a 50 ohm antenna, at up to 100 Mpulse/s, and the data bit picks its polarity. Two gate-built kicks, half a tank period apart, drive four push/pull combiner units into a parallel LC tank. Data 1 pulls first and pushes second, data 0 the reverse, so both polarities are made by the same devices. A MOS resistor across the tank sets its loaded Q from the analog `width` pin, which trades pulse width against bandwidth, and a cap_cmim bank trims its frequency from `cap3` to `cap0`. A cascoded common-source buffer, switched on only around each pulse, drives rfout through a choke and a third-order high-pass match. The technique follows "A 16.3 pJ/pulse low-complexity and energy-efficient transmitter with adjustable pulse parameters" (section 2).

```
 clk  --+--> [ impulse_generator ] --kick_up_b, kick_down--> [ combiner ] --+--> tank
 data --|--> [ flip-flop, kicks  ]                            ^ amp1, amp0   |
        |              | fire                                               +-- tank coil to vmid
        +--> [ onoff_control ] --window--+                                  +-- cap_bank (cap3..cap0)
                                         |                                  +-- tunable_resistor (width)
                                         v                                  |
                         [ output_buffer: common source + cascode ] <-------+
                                         | drain
                                         +-- choke to vdd
                                         +--||--+--> rfout
                                     series MIM |
                                                +-- shunt coil to vss
 iref --> [ bias ] --> starve bias, combiner bias, buffer bias, vmid
```

## Ports

| Pin | Direction | Description |
|---|---|---|
| clk | input | Pulse clock, up to 100 MHz. The rising edge fires one pulse. High and low times at least 2 ns each. |
| data | input | Polarity. Stable from 1 ns before to 1 ns after the rising clock edge, which captures it. Data 1 gives a pulse whose first half-cycle after the kick is positive at rfout, and data 0 the same pulse inverted. That first half-cycle is small, and at the narrow setting at fast, cold corners it is under 10 % of the peak, so the first larger half-cycle, which is negative for data 1, should not be taken for it. |
| iref | input | 10 uA reference current into the pin. It sets the starve delays, the charge per pulse and the buffer bias. Every figure is for exactly 10 uA into iref. The reference sets the kick timing and with it the pulse centre, and its tolerance has not been characterised; a reference 20 % low puts the lower band edge and the narrow band of ss_hot outside their limits, with no capacitor code left to recover them (scratch runs of the whole transmitter, schematic with extracted core). |
| amp1, amp0 | input | Amplitude code. 01, 10 and 11 drive 2, 3 and 4 combiner units. Static. |
| cap3 to cap0 | input | Tank capacitor trim, binary, cap3 is the MSB. Static. |
| width | input | Analog, 0 V (narrowest band, longest pulse) to vdd (widest band, shortest pulse). |
| rfout | output | Into 50 ohm, through the pad's ESD pair and 80 fF. |
| vdd, vss | supply | 1.08 to 1.32 V. |

The tank coil (2.0 nH), the choke (3.4 nH) and the shunt coil at rfout (2.6 nH), each of Q 12 at 4.1 GHz, are lumped and sit outside the core. `hogpulse` ties every block's supply to vdd. Inside it, `hogpulse_core` brings the supplies of the bias, the impulse generator, the on/off control, the combiner and the output buffer out on pins of their own, so that a testbench can meter each block.

## Results

The figures below come from the whole CI run of commit a135731 (`.ci/run` on a clean clone with an empty HOME on an 8-core machine): 19.9 minutes of wall time and 128 core-minutes (user and system time). A scratch simulation of another worker shared the machine for the first ten minutes of that run. The run of 61686e0 (whose changes after a135731 are in documents, the datasheet script and the crossings' results) ran on the otherwise idle machine in 22.0 minutes and 144 core-minutes, just within the 150 core-minutes that a 2-core machine allows in CI's 120 minutes, and gave exactly the same row figures. The run of adec0bd added the pulse bench's kick figures and their rows, saving two more nodes in a run it already made. The run of 1248697 (whose kick width match compares every push kick with every pull kick) took 20.3 minutes and 133 core-minutes on the otherwise idle machine and gave the same figures for every earlier row. The kick figures in the table come from that run. The last whole run, of 5b00f9e (whose changes after 1248697 are in documents and the pending list only), took 20.7 minutes and 133 core-minutes on the otherwise idle machine and gave the same figures for every row. The circuits are those of the earlier CI runs of 57615c5 and 648646c, and the figures of the four corners that those runs share with this one agree with them within one unit of the last digit given. They are read from the a135731 run's bench logs and build/signoff/hogpulse/spec/table.md. The whole transmitter runs the extracted netlists of the combiner, cap_bank and tunable_resistor (capacitance only, parallel fingers merged into one device by `make extracted`) and the schematics of the bias, impulse generator, on/off control and output buffer, with estimated wires between the blocks. So every transistor figure is from the schematic with an extracted combiner, bank and resistor, and the rows marked model come from the real-number model fitted to those transistors at the same corner. The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C, passives wcs), ff_cold (1.32 V, -40 C, passives bcs), ss_cold (1.08 V, -40 C, passives wcs) and fs (1.2 V, 27 C). ss_cold took the place of sf, which now runs with the crossings. Rows that are not met are listed in signoff/pending with their reasons.

Every bench runs at the trims in benches/trims.csv, which `make trims` writes from the pulse bench's whole-range search (capacitor code for a centre nearest 4.1 GHz, then width for a 1.5 GHz band). Steady pulses are pulses in a running 100 Mpulse/s stream. Band edges are the worst over the codes and both polarities.

| Figure (pulse bench) | Unit | tt | ss_hot | ff_cold | ss_cold | fs |
|---|---|---|---|---|---|---|
| Capacitor code |  | 2 | 0 | 8 | 0 | 1 |
| Width setting | V | 0.675 | 0.776 | 0.660 | 0.608 | 0.600 |
| Lower -10 dB edge, wide | GHz | 3.27 | 3.17 | 3.28 | 3.08 | 3.28 |
| Upper -10 dB edge, wide | GHz | 4.91 | 4.82 | 4.90 | 4.72 | 4.93 |
| Bandwidth, wide, worst code | GHz | 1.50 | 1.52 | 1.52 | 1.52 | 1.49 |
| Bandwidth, narrow, worst code | GHz | 1.226 | 1.234 | 1.164 | 1.305 | 1.262 |
| Peak-to-peak, code 11, mean of data 1 and data 0 | mV | 471 | 311 | 555 | 308 | 498 |
| Asymmetry, code 11 | % | -1.4 | +1.5 | -1.3 | +3.1 | -1.4 |
| Asymmetry, code 10 | % | -1.2 | +1.2 | -1.4 | +2.6 | -1.4 |
| Asymmetry, code 01 | % | -1.5 | +1.0 | -1.6 | +2.8 | -1.5 |
| Lag of data 0 (inverted) behind data 1, worst code | ps | +0.2 | -1.7 | +1.2 | -7.0 | +0.5 |
| Sum of data 1 and data 0 under the pulse, worst code | dB | 19.2 | 21.6 | 17.6 | 12.8 | 17.8 |
| First pulse after 200 ns idle, delay, code 11 | ps | -0.0 | +0.1 | +0.1 | -0.4 | -0.0 |
| First pulse after 200 ns idle, peak-to-peak, code 11 | % | +0.2 | +0.2 | -0.2 | -0.3 | +0.5 |
| Common part under the peak below 1 GHz, worst code | dB | 47 | 47 | 47 | 44 | 48 |
| Tank asymmetry on equal bench kicks, worst code (kick_pair bench, reported) | % | -4.9 | -4.0 | -2.2 | -7.7 | -4.0 |
| Kick spacing at unit 3's switch gates, mean of data 1 and data 0 | ps | 116.2 | 123.6 | 115.5 | 154.4 | 119.0 |
| Half the tank's period after the kicks | ps | 118.6 | 118.7 | 122.7 | 118.8 | 117.6 |
| Push and pull kick widths at the switch gates | ps | 117.8, 124.8 | 143.2, 170.6 | 92.7, 93.1 | 160.7, 177.6 | 127.3, 131.1 |
| Push against pull at the switch gates (reported) | ps | -3.6 | -8.5 | -1.7 | -5.4 | -4.2 |

The low-frequency estimate (`lf_common_db`) is how far the part common to a data-1 and a data-0 pulse lies under the pulse's peak spectral density below 1 GHz. It is reported, not bound. The model's rows below judge the random-data spectrum itself.

| Row | Limit | Result | Bench and corners |
|---|---|---|---|
| Bits right, 32 PRBS7 bits at 100 Mpulse/s | 32 | 32, weakest slot's correlation with the reference pair 0.975 | prbs, tt |
| Energy per pulse, bias and reference included | at most 25 pJ | 19.9 pJ | prbs, tt |
| Bits right, burst 110100 | 6 | 6 at every corner | burst, all five |
| Bits right with clk high for 2 ns and for 8 ns | 6 | 6 at every corner | duty, all five |
| Worst pulse's peak-to-peak against its reference, clk high 2 ns and 8 ns | within 10 % | -1.7 % worst | duty, all five |
| Asymmetry, mean and 3 sigma over 30 fixed-seed samples | within 6 % | mean -1.4 %, sigma 1.67 %, so -6.4 to +3.6 % (not met, pending) | mismatch, tt |
| Planted circuit fault caught | caught | caught by the burst row | faults, every corner |
| Random-data PSD peak over its highest point below 1 GHz, worst code (model) | at least 20 dB | 29.6 dB worst (ss_hot), 30.0 dB at ss_cold | model, all five |
| Model's peak-to-peak against the transistors', code 11, worst polarity (model) | within 10 % | 2.75 % worst (fs) | model, all five |
| Highest spectral line over the continuum beside it, stretch (model) | at most 3 dB | 30.7 to 50.8 dB, missed, between 6.5 and 10.1 GHz where the continuum has faded | model, all five |
| 16 prbs bits on the transistors against the model driven by the same bits (model and schematic) | reported | worst slot correlation 0.997, peak-to-peak -2.3 % | model, tt |
| Planted model fault caught | caught | the output series capacitor 162 um wide is caught by lf_reject | faults, every corner |
| Combiner push against pull charge on the generator's own kicks, code 11 | within 3 % | +1.4 % tt, -35.8 % ss_hot, +19.1 % ff_cold, +6.8 % sf, -6.3 % fs (not met, pending) | combiner, generator_kicks, all five of its corners |
| vmid's settled shift in a 100 Mpulse/s stream | within 10 mV | +2.4 mV tt, -56.7 mV ss_hot, +28.3 mV ff_cold, +10.4 mV sf, -10.9 mV fs (not met, pending) | combiner, generator_kicks, all five of its corners |

The random-data PSD row's rejection is taken against the highest single bin of the estimate of one 4096-bit stream, which reads above the expected PSD, so the rejection of the expected PSD is lower than the figures in that row.

Energy per pulse at tt, by block (prbs bench, each block's supply metered by the testbench):

| Block | Energy (pJ) |
|---|---|
| output buffer and choke | 13.5 |
| bias (with the reference pin) | 2.6 |
| impulse generator | 2.3 |
| combiner | 0.9 |
| on/off control | 0.6 |
| total | 19.9 |

The buffer draws its current only while the window is open. The window opens on the clock edge and closes about 3 ns after the kick, where the wide pulse has fallen about 41 dB below its peak. The close time was read from the buffer's metered current in a scratch prbs run at tt, and the 41 dB from the pulse bench's tt run in the CI run of 88ee9be.

The drawn blocks (signoff/cap_bank.toml, signoff/tunable_resistor.toml and signoff/combiner.toml, extracted) are DRC clean and match in LVS. The bank and the resistor end SIGNOFF PASS at tt, ss_hot and ff_cold. The combiner's corners are now tt, ss_hot, ff_cold, sf and fs, and it ends SIGNOFF OPEN, because its own rows on the generator's kicks (above) miss at four of them. The bank's trim range is at least 13.7 % of 4.1 GHz (limit 12 %) on 15,822 um2, the resistor's width range at least 198 (limit 20) on 1,333 um2, and the combiner's push and pull kick charge at code 11 lies within -2.3 to +2.2 % at 3 sigma of 30 tt samples (limit 3 %) on 10,013 um2. That row's margin is thin (doc/failure_combiner_push_pull_spread.md).

## Known gaps

- The asymmetry row is not met, if only just (-6.4 % at the lower end). The per-block budget (doc/mismatch_budget.md) puts almost all of the spread in the impulse generator's timing path (the ramp mirror's single small diode, the kick delay's starve diode and the width ramps), not in the combiner. Growing the two diodes did not narrow the spread over 10 samples, and the device behind the worst samples has not been found.
- The kick path does not follow the tank. Its widths and spacing come from gate delays, so at ss_hot and ss_cold the kicks set the pulse centre and the capacitor code lands on the end of the bank (code 0). At ss_cold the pulse centre is 3.88 GHz even at code 0, and two binding rows miss there: the lower -10 dB edge (3.08 GHz) and the narrow band (1.305 GHz). The polarity lag misses there too (-7.0 ps). A kick path whose spacing and widths come from charge packets on four equal ramps was planned, reviewed (doc/design_review.rst, B1 to B7) and tried in scratch copies (doc/kick_path.md). Its first cut made no pulse at ss_hot and ss_cold, because a kick of about 100 ps is shorter than one gate delay of this kit there and cannot pass a chain of gates (doc/failure_kick_pulse_chain.md). A second plan sends the kicks' start and end edges to the combiner units, which form each kick next to its switch. It was reviewed (E1 to E8) and its scratch cuts make pulses at every locked corner, but their kick widths still follow gate delays and they cost about 2.4 pJ more per pulse, so it is not in the product either.
- Push and pull charge part over the corners, by -35.8 % at ss_hot and +19.1 % at ff_cold on the generator's own kicks, and the net charge would move vmid by up to 57 mV in a settled stream. The combiner's sources copy bias diodes of other channel lengths (doc/failure_combiner_mirror_lengths.md). A scratch copy with one length per mirror cut the spread but missed the locked 30-sample row when drawn, and is not taken. The combiner's redraw for the review's L2 (taps, dummies, equal wiring, an asserted order) is not done.
- The sum of a steady data-1 and data-0 pulse lies 12.8 to 21.6 dB under the pulse against our own 20 dB, and misses at tt, ff_cold, ss_cold and fs. The common part lies in the first three half-cycles, whose lobes differ by up to 12 ps and 29 mV between the polarities, so the push and pull kicks still differ in shape.
- At the crossings of the specification's ranges (doc/crossings.md, run once outside CI at commit db73d09 on the present circuit, with sf among the whole transmitter's crossings) the polarity sum misses at ff_hot (17.0 dB) and ff_cold_wcs (15.6 dB), and the combiner's locked kick-charge row misses at all four of its crossings (-75 to +23 %), because its mean parts from zero over the corners. sf meets every row. The transmitter sends all six burst bits right at every crossing. These misses stand in signoff/pending under crossings.
- No bench has a package in its fixture, so every figure is for an ideal supply and ground. Bond wires in vdd and vss break the spectrum below 1 GHz (datasheet, Operating conditions). This stands in signoff/pending under package.
- A stream settles vmid over about a microsecond, longer than any bench runs. The steady pulses of the benches see vmid only part of the way to its settled level, so the asymmetry across corners is that of a stream whose vmid has not yet settled, and at ss_hot it grows once vmid has (scratch run with vmid started at its settled level, schematic with extracted core).
- The stretch row on spectral lines is missed at every corner. At four corners the worst line lies at 8.4 to 10.1 GHz, around the pulse's second harmonic, which the output buffer makes alike for both polarities, so it adds to the common part, and in band the lines stand 3.6 to 4.3 dB over the continuum. At ss_cold, whose polarity sum is only 12.8 dB, the worst line is at 6.5 to 6.9 GHz and the in-band lines stand 14.1 to 14.9 dB over the continuum (CI run of a135731). The model fits the part common to both polarities only within 20 to 30 % rms, so its in-band lines are good to a few dB (doc/model.md).

## Set-up and use

The project needs ngspice, KLayout, Magic and Netgen, Verilator with a C++ compiler (the model's long runs), Icarus Verilog (the model's tests), the sign-off tool `signoff` on PATH, and the IHP SG13G2 PDK under `$PDK_ROOT` (default /opt/pdk). On a fresh machine:

    make setup pulses     # the main job: one data-1 and one data-0 pulse per code at tt, plotted to doc/pulses_tt.png
    make test             # pytest, then signoff run on every configuration in signoff/

`signoff` is the project's sign-off tool and the project depends on it. Only a last line of SIGNOFF PASS is signed off. The test command also accepts SIGNOFF OPEN, which means that every failure is on the pending list, and it prints that list first. `make test` runs `signoff run` on signoff/hogpulse.toml (the whole transmitter, kind models), signoff/cap_bank.toml, signoff/tunable_resistor.toml and signoff/combiner.toml (the drawn blocks, kind analog), and fails when any of them ends other than PASS or OPEN. `.ci/run` runs both commands.

Other targets: `make layout` draws the combiner, cap_bank and tunable_resistor GDS into build/gds from IHP's PCells (layout/draw.py and one module a block), `make extracted` writes their extracted netlists with parallel fingers merged (build/extracted/CELL.merged.spice, which the whole transmitter simulates), `make pictures` renders the layout pictures in doc/, and `make trims` runs the pulse bench's whole-range trim search at every corner and writes benches/trims.csv. Rerun `make trims` after any change that moves the pulse centre or bandwidth; the pulse bench's own row `trim_table` fails in CI when the table is stale.

`make characterise` runs the pulse bench's sweep mode (HOGPULSE_SWEEP=1) outside CI at tt, ss_hot and ff_cold. It takes single pulses at every capacitor code, with width at vdd and at the corner's wide setting, and at seven width voltages at the corner's code, and writes doc/characterisation.csv in about 5 minutes on 3 cores. `make datasheet RUN=FOLDER RUN_NAME=NAME` rewrites the datasheet's generated tables and plots from a run folder of signoff/hogpulse.toml (build/signoff/hogpulse by default) and that table.

`make crossings` runs the pulse, burst and block benches once at four crossings of the supply, temperature and passive ranges, outside CI, after a trim search of its own into benches/trims_crossings.csv. It takes about 20 minutes on 3 cores and writes doc/crossings.csv, which doc/crossings.md explains.

The raw-file reader in hogpulse/rawfile.py is our own because it has to refuse damaged files. At review, spicelib 1.6.4 read 7 of the 13 bad raw files in tests/cases without an error (backwards time, a wrong point count, extra data, NaN, inf, a cut plot and an empty file). That comparison was not repeated here.

## Benches

| Bench | Kind | What it prints |
|---|---|---|
| pulse | command (benches/pulse.py) | Per corner: the trims that the search would choose (from the table's neighbours), `trim_stale`, then per amplitude code at the table's trims the band edges, wide and narrow bandwidths, peak-to-peak, asymmetry, polarity lag, the sum level of a data-1 and data-0 pair, and the first pulse after 200 ns of idle against a steady one |
| mismatch | deck (benches/mismatch.sp) | Per sample: peak-to-peak of a steady data-1 and data-0 pulse at each code, and the worst code's signed asymmetry |
| prbs | deck | 32 PRBS7 bits at 100 Mpulse/s at tt: bits right, the weakest slot's correlation with the reference pair, energy per pulse and each block's share |
| burst | deck | 110100 at every corner: bits right |
| duty | deck | 110100 with clk high for 2 ns and for 8 ns: bits right and the worst pulse's peak-to-peak against its reference |
| model | command (benches/model.py) | Per corner: fits the real-number model (model/hogpulse.sv) to the steady pairs of the mismatch deck, runs it in Verilator over 4096 PRBS15 bits at each code, and prints lf_reject, the worst line and the model's peak-to-peak error; at tt also the agreement with 16 prbs bits on the transistors (doc/model.md) |
| bank, resistor, kicks | decks (benches/blocks/) | The drawn blocks' own rows: the tank's trim range, the resistor's width range, and the combiner's push and pull kick charge on equal bench kicks |
| generator_kicks | deck (benches/blocks/combiner_generator.sp) | In the combiner's configuration at all five of its corners: push and pull charge on the impulse generator's own kicks, and vmid's settled shift from their net charge and vmid's resistance to DC |
| kick_pair | deck (benches/blocks/kick_pair.sp) | Equal bench kicks 122 ps apart into the combiner and the tank at the corner's trims, pull first and push first, and the tank's asymmetry per code |

The stream decks run through benches/run_deck.py, which writes the corner's trims from benches/trims.csv into the run folder before ngspice starts. Steady pulses are the third and fourth of a 1010 stream (or the fifth and sixth of the pulse bench's 101010 stream). A slot's bit is decided by correlating it with the steady data-1 minus data-0 pair of a separate run at the same settings. The reference's own sign is fixed by its first half-cycle after the kick, and every slot must also reach half the median peak-to-peak of its run. Bench data is valid only from 1 ns before to 1 ns after each clock edge and carries the opposite bit outside that window, so a transmitter that samples data late sends the wrong polarity. Every simulation uses trapezoidal integration with trtol=1 and a 100 ps step limit, which gave the same peak-to-peak within 0.1 % and band edges within 4 MHz as a 4 ps limit (scratch run at tt, schematic).

The planted faults are a master latch clocked on the slave's phase (tests/faults/circuit_master_phase.patch, caught by the burst row `function`), the buffer's output series capacitor drawn 162 um wide instead of 16.2 um (tests/faults/circuit_output_cap.patch, caught by the model's row `lf_reject`, which falls to 1.5 dB at ss_hot and 8.4 dB at ff_cold in scratch runs), a gate-feed via of the bank placed without its row mirror (tests/faults/layout_bank_gate.patch, caught by LVS in signoff/cap_bank.toml), and the combiner's source halves drawn at the full width of the schematic's device (tests/faults/layout_combiner_halves.patch, caught by LVS in signoff/combiner.toml).

## Documents

- doc/datasheet.md: the datasheet, whose tables between generated markers and whose datasheet_*.png plots come from `make datasheet`
- doc/pulses_tt.png: one data-1 and one data-0 pulse at each amplitude code at tt (steady pulses, combiner, bank and resistor extracted, schematic elsewhere), from `make pulses` on the circuit of commit 57615c5
- doc/layout_combiner.png, doc/layout_cap_bank.png, doc/layout_tunable_resistor.png: the drawn blocks, from `make pictures`
- doc/crossings.md: the crossings of the supply, temperature and passive ranges
- doc/design_review.rst: the review findings and the runs that cover them
- doc/model.md: the real-number model, its fit and its figures
- doc/tank.md: the capacitor bank and the tunable resistor
- doc/mismatch_budget.md: the asymmetry spread by block
- doc/kick_path.md: the planned kick path that follows the tank, the runs that chose it, its two reviews and its scratch cuts, none of it built yet
- doc/failure_*.md: design failures met on the way, with cause and fix
