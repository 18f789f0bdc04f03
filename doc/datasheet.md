# hogpulse datasheet

hogpulse is a BPSK impulse-radio UWB transmitter IP for the 3.1 to 5.1 GHz band on IHP SG13G2 at 1.2 V, written as SPICE on sg13_lv devices. Every rising clock edge fires one pulse into a 50 ohm antenna, at up to 100 Mpulse/s, and the data bit sets its polarity. A gate-built impulse generator sends two kicks half a tank period apart to a push/pull combiner, which drives a parallel LC tank. Data 1 pulls first and pushes second, data 0 the reverse, so both polarities come from the same devices. A MOS resistor across the tank sets its loaded Q from the analog `width` pin, and with it the bandwidth, and a cap_cmim bank trims the centre frequency from `cap3` to `cap0`. A cascoded common-source buffer, on only around each pulse, drives rfout through a choke and a third-order high-pass match. The technique follows "A 16.3 pJ/pulse low-complexity and energy-efficient transmitter with adjustable pulse parameters" (section 2).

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

The combiner, cap_bank and tunable_resistor are drawn. The bias, impulse generator, on/off control and output buffer exist as schematics only, and the three coils are lumped outside the core.

## Pins

| Pin | Direction | Description |
|---|---|---|
| clk | input | Pulse clock, up to 100 MHz. The rising edge fires one pulse. |
| data | input | Polarity, captured on the rising clock edge. Data 1 gives a pulse whose first half-cycle after the kick is positive at rfout, data 0 a negative one. That first half-cycle is small, and at the narrow setting at fast, cold corners it is under 10 % of the peak, so the first larger half-cycle, which is negative for data 1, should not be taken for it. |
| iref | input | 10 uA reference current into the pin. It sets the starve delays, the charge per pulse and the buffer bias. |
| amp1, amp0 | input | Amplitude code, static. Codes 01, 10 and 11 drive 2, 3 and 4 combiner units. |
| cap3 to cap0 | input | Tank capacitor trim, binary, static, cap3 is the MSB. A higher code lowers the centre frequency. |
| width | input | Analog bandwidth control from 0 V to vdd. At 0 V the resistor is off, which gives the narrowest band and the longest pulse, and the band widens as the voltage rises. |
| rfout | output | Into 50 ohm, through the pad's ESD pair and 80 fF. |
| vdd, vss | supply | Supply and ground of every block. |

`hogpulse_core` brings the supply of each block out on its own pin so that a testbench can meter it. `hogpulse` ties them all to vdd.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| Pulse rate | | | 100 | Mpulse/s |
| clk high time, clk low time | 2 | | | ns |
| data valid before and after the rising clock edge | 1 | | | ns |
| Reference current into iref | | 10 | | uA |
| Load at rfout | | 50 | | ohm |
| Tank coil, choke and shunt coil at rfout, Q 12 at 4.1 GHz | | 2.0, 3.4, 2.6 | | nH |

Every figure is for exactly 10 uA into iref. The reference sets the kick timing and with it the pulse centre, and its tolerance has not been characterised; a reference 20 % low puts the lower band edge and the narrow band of ss_hot outside their limits, with no capacitor code left to recover them (scratch runs of the whole transmitter, schematic with extracted core).

The figures are for an ideal supply and ground, with the 50 ohm load returning to the IP's vss. The shunt coil ties rfout to vss, so the buffer's switched current, flowing through any inductance between vss and the load's ground, appears at rfout: with bond wires of about 1 nH in vdd and vss the random-data spectrum below 1 GHz fails its 20 dB limit even with on-chip decoupling, and with no decoupling the band itself fails (scratch runs of the whole transmitter, schematic with extracted core, at tt).

After a fast power-up the bias takes microseconds to settle, because the 10 uA reference alone charges the mirror gates on vsn, and pulses sent before then are small, late or of the wrong polarity (scratch runs of the whole transmitter, schematic with extracted core, at tt and ss_cold). The settling time has not been characterised.

The whole transmitter's benches run at the five corners below, each with its own trims from benches/trims.csv. `make trims` chooses them with the pulse bench's whole-range search: first the capacitor code whose single pulse is centred nearest 4.1 GHz with width at vdd, then the width that gives a 1.5 GHz band. That width is the wide setting, and 0 V is the narrow setting.

<!-- begin generated by benches/plot_datasheet.py: trims -->

| Corner | Process | Supply (V) | Temperature (C) | Passives | Capacitor code | Wide setting (V) |
|---|---|---|---|---|---|---|
| tt | tt | 1.20 | 27 | typical | 2 | 0.675 |
| ss_hot | ss | 1.08 | 85 | wcs | 0 | 0.776 |
| ff_cold | ff | 1.32 | -40 | bcs | 8 | 0.660 |
| ss_cold | ss | 1.08 | -40 | wcs | 0 | 0.608 |
| fs | fs | 1.20 | 27 | typical | 1 | 0.600 |

<!-- end generated: trims -->

## Electrical characteristics

Min and max are the extremes over the five corners, and typ is tt. The source column says which netlists ran. "Schematic with extracted core" is the whole transmitter with the combiner, cap_bank and tunable_resistor as their extracted netlists (capacitance only, parallel fingers merged) and the bias, impulse generator, on/off control and output buffer as schematics, with estimated wires between the blocks. "Extracted core" on its own means a drawn block simulated alone from its extracted netlist. "Model" is the real-number model. Note that signoff's own values.csv marks the whole transmitter's rows "schematic", although the run's netlist holds the extracted combiner, bank and resistor. The plot script reads which blocks were extracted from that netlist. The limit column gives the specification's limit where it has one and the project's own limit for the polarity and first-pulse rows. Band edges and bandwidths are the worst over the three amplitude codes and both polarities, and steady pulses are pulses in a running 100 Mpulse/s stream.

<!-- begin generated by benches/plot_datasheet.py: characteristics -->

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Lower -10 dB edge | wide setting, worst code and polarity | 3.08 | 3.27 | 3.28 | GHz | at least 3.1 | schematic with extracted core | pulse, five corners, CI run of a135731 |
| Upper -10 dB edge | wide setting, worst code and polarity | 4.72 | 4.91 | 4.93 | GHz | at most 5.1 | schematic with extracted core | pulse, five corners, CI run of a135731 |
| -10 dB bandwidth | wide setting, worst code and polarity | 1.49 | 1.50 | 1.52 | GHz | at least 1.4 | schematic with extracted core | pulse, five corners, CI run of a135731 |
| -10 dB bandwidth | narrow setting (width 0 V), worst code and polarity | 1.16 | 1.23 | 1.30 | GHz | at most 1.3 | schematic with extracted core | pulse, five corners, CI run of a135731 |
| Peak-to-peak | code 11, smaller polarity | 303 | 467 | 551 | mV | at least 250 | schematic with extracted core | pulse, five corners, CI run of a135731 |
| Peak-to-peak | code 11, mean of data 1 and data 0 | 308 | 471 | 555 | mV |  | schematic with extracted core | pulse, five corners, CI run of a135731 |
| Peak-to-peak | code 10, mean of data 1 and data 0 | 253 | 398 | 463 | mV |  | schematic with extracted core | pulse, five corners, CI run of a135731 |
| Peak-to-peak | code 01, mean of data 1 and data 0 | 182 | 295 | 337 | mV |  | schematic with extracted core | pulse, five corners, CI run of a135731 |
| Asymmetry across corners | code 11 | -1.4 | -1.4 | +3.1 | % | reported | schematic with extracted core | pulse, five corners, CI run of a135731 |
| Asymmetry across corners | code 10 | -1.4 | -1.2 | +2.6 | % | reported | schematic with extracted core | pulse, five corners, CI run of a135731 |
| Asymmetry across corners | code 01 | -1.6 | -1.5 | +2.8 | % | reported | schematic with extracted core | pulse, five corners, CI run of a135731 |
| Lag of data 0 (inverted) behind data 1 | worst code | -7.0 | +0.2 | +1.2 | ps | -5 to 5 | schematic with extracted core | pulse, five corners, CI run of a135731 |
| Sum of data 1 and data 0 under the pulse | worst code | 12.8 | 19.2 | 21.6 | dB | at least 20 | schematic with extracted core | pulse, five corners, CI run of a135731 |
| First pulse after 200 ns idle, delay | code 11 | -0.41 | -0.05 | +0.08 | ps | -3 to 3 | schematic with extracted core | pulse, five corners, CI run of a135731 |
| First pulse after 200 ns idle, peak-to-peak | code 11 | -0.3 | +0.2 | +0.5 | % | -1 to 1 | schematic with extracted core | pulse, five corners, CI run of a135731 |
| Common part under the peak below 1 GHz | worst code | 44 | 47 | 48 | dB | reported | schematic with extracted core | pulse, five corners, CI run of a135731 |
| Asymmetry, mismatch | worst code, mean -3 sigma, mean, mean +3 sigma (sigma 1.67 %) | -6.4 | -1.4 | +3.6 | % | -6 to 6 | schematic with extracted core | mismatch, 30 samples at tt, CI run of a135731 |
| Lag of data 0 (inverted), mismatch | worst code, mean -3 sigma, mean, mean +3 sigma (sigma 1.22 ps) | -3.9 | -0.2 | +3.5 | ps | reported | schematic with extracted core | mismatch, 30 samples at tt, CI run of a135731 |
| Energy per pulse | 100 Mpulse/s, PRBS7, bias and reference included |  | 19.9 |  | pJ | at most 25 | schematic with extracted core | prbs, tt, CI run of a135731 |
| Bits right | 32 PRBS7 bits at 100 Mpulse/s |  | 32 |  |  | at least 32 | schematic with extracted core | prbs, tt, CI run of a135731 |
| Bits right | burst 110100 | 6 | 6 | 6 |  | at least 6 | schematic with extracted core | burst, five corners, CI run of a135731 |
| Bits right | burst 110100, clk high 2 ns | 6 | 6 | 6 |  | at least 6 | schematic with extracted core | duty, five corners, CI run of a135731 |
| Worst pulse's peak-to-peak against its reference | clk high 2 ns | -1.7 | -0.7 | +0.9 | % | -10 to 10 | schematic with extracted core | duty, five corners, CI run of a135731 |
| Bits right | burst 110100, clk high 8 ns | 6 | 6 | 6 |  | at least 6 | schematic with extracted core | duty, five corners, CI run of a135731 |
| Worst pulse's peak-to-peak against its reference | clk high 8 ns | -1.6 | -0.6 | +0.9 | % | -10 to 10 | schematic with extracted core | duty, five corners, CI run of a135731 |
| Random-data PSD peak over its highest point below 1 GHz | random BPSK data, 1 MHz resolution bandwidth | 29.6 | 30.5 | 33.4 | dB | at least 20 | model | model, ff_cold, fs, ss_cold, ss_hot, tt, CI run of a135731 |
| Highest spectral line over the continuum | random BPSK data, 1 MHz resolution bandwidth | 30.7 | 40.5 | 50.8 | dB | at most 3 (stretch) | model | model, ff_cold, fs, ss_cold, ss_hot, tt, CI run of a135731 |
| Model peak-to-peak against the transistors | absolute error, same corner | 0.9 | 2.7 | 2.8 | % | at most 10 | model | model, ff_cold, fs, ss_cold, ss_hot, tt, CI run of a135731 |

<!-- end generated: characteristics -->

The lag of data 0 under mismatch is not a CI row. The plot script measures it on the raw files of the 30 mismatch samples with the pulse bench's own lag measurement, at each amplitude code, and keeps the worst code of each sample, as the asymmetry row does.

![Spectra of a steady pulse at each corner](datasheet_spectra.png)

![Peak-to-peak per amplitude code](datasheet_vpp.png)

![Asymmetry and lag over the mismatch samples](datasheet_mismatch.png)

### Centre frequency and bandwidth against the trims

CI does not sweep the trims, so `make characterise` runs the pulse bench's sweep mode at tt, ss_hot and ff_cold. It takes single code-11 pulses at every capacitor code, once with width at vdd and once at the corner's wide setting, and at seven width voltages from 0 V to vdd at the corner's capacitor code. The results are in doc/characterisation.csv, whose header names the command and commit that wrote it. The sweep took about 5 minutes on 3 cores. sf and fs were not swept.

<!-- begin generated by benches/plot_datasheet.py: sweep_code -->

| Corner | Width | Centre at code 0 (GHz) | Centre at code 15 (GHz) | Mean step (MHz per code) | Codes measured |
|---|---|---|---|---|---|
| tt | vdd (1.200 V) | 4.158 | 3.799 | 24 | 16 of 16 |
| tt | wide setting (0.675 V) | 4.168 | 3.766 | 27 | 16 of 16 |
| ss_hot | vdd (1.080 V) | 4.008 | 3.632 | 25 | 16 of 16 |
| ss_hot | wide setting (0.776 V) | 4.029 | 3.627 | 27 | 16 of 16 |
| ff_cold | vdd (1.320 V) | 4.302 | 3.970 | 22 | 16 of 16 |
| ff_cold | wide setting (0.660 V) | 4.284 | 3.927 | 24 | 16 of 16 |

<!-- end generated: sweep_code -->

![Centre frequency against capacitor code](datasheet_centre_code.png)

<!-- begin generated by benches/plot_datasheet.py: sweep_width -->

| Corner | Capacitor code | Width (V) | Lower edge (GHz) | Upper edge (GHz) | Bandwidth (GHz) | Peak-to-peak (mV) |
|---|---|---|---|---|---|---|
| tt | 2 | 0.000 | 3.586 | 4.691 | 1.105 | 521.1 |
| tt | 2 | 0.240 | 3.573 | 4.697 | 1.124 | 517 |
| tt | 2 | 0.480 | 3.463 | 4.771 | 1.309 | 491.7 |
| tt | 2 | 0.675 | 3.348 | 4.851 | 1.502 | 468.1 |
| tt | 2 | 0.720 | 3.326 | 4.869 | 1.542 | 463.3 |
| tt | 2 | 0.960 | 3.235 | 4.955 | 1.721 | 440.1 |
| tt | 2 | 1.200 | 3.177 | 5.019 | 1.842 | 422.8 |
| ss_hot | 0 | 0.000 | 3.578 | 4.661 | 1.083 | 344 |
| ss_hot | 0 | 0.216 | 3.569 | 4.662 | 1.093 | 342.9 |
| ss_hot | 0 | 0.432 | 3.48 | 4.697 | 1.217 | 334.7 |
| ss_hot | 0 | 0.648 | 3.338 | 4.755 | 1.417 | 321 |
| ss_hot | 0 | 0.776 | 3.269 | 4.788 | 1.519 | 313.3 |
| ss_hot | 0 | 0.864 | 3.231 | 4.81 | 1.579 | 308.2 |
| ss_hot | 0 | 1.080 | 3.16 | 4.857 | 1.697 | 297.4 |
| ff_cold | 8 | 0.000 | 3.532 | 4.595 | 1.063 | 646.6 |
| ff_cold | 8 | 0.264 | 3.514 | 4.608 | 1.094 | 639 |
| ff_cold | 8 | 0.528 | 3.374 | 4.744 | 1.37 | 582.2 |
| ff_cold | 8 | 0.660 | 3.307 | 4.83 | 1.523 | 548.3 |
| ff_cold | 8 | 0.792 | 3.256 | 4.907 | 1.651 | 526.2 |
| ff_cold | 8 | 1.056 | 3.189 | 5.006 | 1.817 | 494.5 |
| ff_cold | 8 | 1.320 | 3.152 | 5.056 | 1.904 | 474.6 |

<!-- end generated: sweep_width -->

![Bandwidth against width](datasheet_bw_width.png)

At tt the centre moves down by about 27 MHz per code at the wide setting, so the bank's 16 codes cover about 400 MHz. From ss_hot to ff_cold the centre at a given code moves by about 250 to 340 MHz, most of that reach, and ss_hot centres at only 4.03 GHz even at code 0 (see the rows not met). Below about 0.24 V the resistor is off and the band stays near 1.1 GHz. It starts to conduct between 0.24 V and 0.48 V, and above that the bandwidth rises steadily with width. At each corner's own trims the sweep repeats the CI run's code-11 figures (1.502 GHz at tt, for example). Note that the sweep uses a single pulse at code 11, while the characteristics above take the worst over the amplitude codes of steady pulses, so the narrow-setting bandwidths differ.

### Energy per pulse

The prbs bench meters every block's supply while the transmitter sends 32 PRBS7 bits at 100 Mpulse/s at tt. The buffer draws current only while its window is open, from the clock edge until about 3 ns after the kick.

<!-- begin generated by benches/plot_datasheet.py: energy -->

| Block | Energy (pJ) |
|---|---|
| output buffer and choke | 13.5 |
| bias (with the reference pin) | 2.6 |
| impulse generator | 2.3 |
| combiner | 0.9 |
| on/off control | 0.6 |
| total | 19.9 |

<!-- end generated: energy -->

![Energy per pulse by block](datasheet_energy.png)

### Random-data PSD

The PSD of random BPSK data, against the 3.1 to 5.1 GHz band and the 1 GHz limit, comes from the real-number model, which drives long random streams that the transistors cannot run in CI. The model is fitted at each corner to that corner's steady transistor pulses and runs 4096 PRBS15 bits at each amplitude code (doc/model.md). The lines around 8.5 GHz are the pulse's second harmonic, which the output buffer makes alike for both polarities. The rejection is taken against the highest single bin of the estimate of one 4096-bit stream, which reads above the expected PSD, so the rejection of the expected PSD is lower than these figures.

<!-- begin generated by benches/plot_datasheet.py: psd -->

The PSD below comes from the model at ff_cold, fs, ss_cold, ss_hot, tt (CI run of a135731).

![Random-data PSD](datasheet_psd.png)

<!-- end generated: psd -->

## Layout

The three drawn blocks are placed by a klayout.db script from IHP's PCells, with common-centroid pairs. In the CI run of a135731 each is DRC clean and matches in LVS in its own configuration (signoff/combiner.toml, signoff/cap_bank.toml and signoff/tunable_resistor.toml), which simulates its extracted netlist. The bank and the resistor end SIGNOFF PASS. The combiner ends SIGNOFF OPEN, because its rows on the generator's own kicks miss at four of its five corners (see Not met). The rows below are from the extracted core, and the areas are the signoff tool's.

<!-- begin generated by benches/plot_datasheet.py: blocks -->

| Block | Row | Worst | Range | Unit | Area (um2) |
|---|---|---|---|---|---|
| cap_bank | Trim range over 4.1 GHz, tt, ss_hot and ff_cold | 13.7 | 13.7 to 15.5 | % | 15,822 |
| tunable_resistor | Resistance at width 0 V over that at vdd, tt, ss_hot and ff_cold | 198.5 | 198.5 to 368.1 |  | 1,333 |
| combiner | Push against pull kick charge, code 11, mean -3 and +3 sigma of 30 samples at tt | -2.3 | -2.3 to 2.2 | % | 10,013 |

<!-- end generated: blocks -->

![combiner](layout_combiner.png)

![cap_bank](layout_cap_bank.png)

![tunable_resistor](layout_tunable_resistor.png)

The pictures come from `make pictures` on the GDS of `make layout`. The bias, impulse generator, on/off control and output buffer are not drawn, and no figure here includes their layout.

## Not met

The following rows are not met, and each stands in signoff/pending with its reason.

- Asymmetry under mismatch. Mean -3 sigma falls just outside -6 % (see the table). Almost all of the spread comes from the impulse generator's timing path (the ramp mirror's single small diode, the kick delay's starve diode and the width ramps), not from the combiner. Growing the two diodes did not narrow the spread over 10 samples, and the device behind the worst samples has not been found.
- Capacitor code margin. ss_hot and ss_cold land on code 0, the end of the bank, because the kick widths and spacing do not follow the tank and the corners spread the centre by most of what the whole bank can move it. A kick path that follows the tank has been planned and reviewed and is not built (doc/kick_path.md).
- Band edge and narrow band at ss_cold. The lower -10 dB edge is 3.08 GHz against 3.1 GHz and the narrow band 1.305 GHz against 1.3 GHz, both binding rows of the specification, for the same reason. The polarity lag also misses there (-7.0 ps).
- Sum of data 1 and data 0. The common part of a steady pair lies 12.8 to 21.6 dB under the pulse against the project's own 20 dB, and misses at tt, ff_cold, ss_cold and fs. It lies in the first three half-cycles, whose lobes differ between the polarities, so the push and pull kicks still differ in shape.
- Combiner push against pull on the generator's own kicks, and vmid's settled shift. They part by -35.8 % and -56.7 mV at ss_hot and +19.1 % and +28.3 mV at ff_cold, against 3 % and 10 mV (combiner configuration). The sources copy bias diodes of other lengths (doc/failure_combiner_mirror_lengths.md).
- Spectral lines (stretch row, gates nothing). The worst line stands 30.7 to 50.8 dB over the continuum (model). At four corners it lies at 8.4 to 10.1 GHz, around the second harmonic, with the in-band lines 3.6 to 4.3 dB over the continuum. At ss_cold it lies at 6.5 to 6.9 GHz, and the in-band lines stand 14.1 to 14.9 dB over it.

Outside CI, the crossings of the supply, temperature and passive ranges (doc/crossings.md) miss further rows. A stream also settles vmid over about a microsecond, longer than any bench runs. The steady pulses of the benches see vmid only part of the way to its settled level, so the asymmetry across corners is that of a stream whose vmid has not yet settled, and at ss_hot it grows once vmid has (scratch run with vmid started at its settled level, schematic with extracted core).

## How the figures were made

The characteristics, the energy, the mismatch spread, the model's rows, the block rows and the areas come from the CI run of a135731, a whole `signoff run` of every configuration. The trim sweeps come from `make characterise` at commit 9d46f57, whose circuit is that of a135731. The tables between the generated markers and the plots named datasheet_*.png are written by `make datasheet` (benches/plot_datasheet.py), which reads a run folder's spec/values.csv, the benches' printed figures and raw files, the sibling folders of the drawn blocks and doc/characterisation.csv. It checks the row values in values.csv against the bench logs and stops when they differ. For the figures here it ran as

    make datasheet RUN=<build/signoff/hogpulse of that run> RUN_NAME="CI run of a135731"

<!-- begin generated by benches/plot_datasheet.py: source -->

The generated tables and plots were last written from the CI run of a135731, whose whole transmitter ran combiner, cap_bank and tunable_resistor from extraction, and from the sweep table whose header reads "Generated by benches/characterise.py (make characterise) from the pulse bench's sweep mode, code 11, single pulses, combiner, bank and resistor extracted, schematic elsewhere, at commit 9d46f57; edit that script, not this file."

<!-- end generated: source -->
