# Shaping tank: capacitor bank and tunable resistor

The pulse is shaped by a parallel LC tank that rings after each impulse, after the impulse-response technique of "A 16.3 pJ/pulse low-complexity and energy-efficient transmitter with adjustable pulse parameters" (section 2.3, equations 1 to 3). The 2.0 nH coil (Q 12 at 4.1 GHz) needs about 0.75 pF in all to ring at 4.1 GHz. Two blocks sit across the tank. The capacitor bank (`cap_bank`) centres the frequency from static trim pins. The tunable resistor (`tunable_resistor`) sets the loaded Q, and so the pulse width and bandwidth, from the analog `width` pin.

## Capacitor bank

```
.subckt cap_bank tank cap3 cap2 cap1 cap0 vss
```

| Pin | Direction | Description |
|-----|-----------|-------------|
| tank | inout | Tank node, DC at vdd/2 through the coil |
| cap3 to cap0 | in | Binary trim code, static at the rails, cap3 is the MSB |
| vss | supply | Ground |

A fixed cap_cmim sets the bulk of the capacitance and four binary cap_cmim units are each grounded through an NMOS switch. The bank has four bits rather than three. With three bits, seven steps would have to cover the 26% span, which needs steps of about 4% of the tank capacitance before any corner margin, so the step limit of 4% could not be held. With four bits the step is 2% of the tank capacitance.

The switches set the trade between range and loss. A wide switch has a low on resistance, so the on units keep a high Q, but its drain capacitance stays in series with the unit when it is off and eats into the range. We measured a figure of merit Ron Coff of about 0.4 ps for a minimum-length sg13_lv_nmos at 4.1 GHz. Feeding each gate through a 120 kohm resistor lets the gate follow the drain at RF, so the overlap capacitances sit in series between drain and source and the off capacitance drops by about a third. Each unit is therefore about 36 fF of cap_cmim with 110 um of switch per LSB, which gives a unit Q near 190 when on and leaves about 15 fF of effective step when off.

Each switch drain has a 120 kohm pull-down so that an off node sits at 0 V and never floats. We did not bias the off drains to the tank (0.6 V) for more reverse bias, because a resistor from the tank loads it through its own distributed capacitance. A 220 kohm rhigh measured only 180 kohm at 4.1 GHz, and longer ones were worse, so four of them would have taken about 45 kohm of the loss budget. With the pull-down, the off drain swings about 0.1 V around 0 V at full tank swing. The narrow-setting kicks of both signs agree within 0.06% in peak-to-peak, so this small forward excursion does no visible harm.

The drawn bank is built from one unit, a 40 fF cap_cmim with its 110 um switch and its own gate feed, repeated 1, 2, 4 and 8 times for cap0 to cap3 in a common-centroid array. The drawn switch's interleaved fingers add about 15 fF from each drain to vss, so the unit capacitor is a little larger than the first schematic's 36 fF and the fixed capacitor much smaller, which keeps the extracted bank within 1 % of the first schematic's capacitance at codes 0 and 15 (452 and 678 fF at tt, against 450 and 670 fF, from scratch AC runs of the lone bank at 4.1 GHz, with the fixed capacitor at its earlier 34 fF). The fixed capacitor later gave up 20.5 fF more for the drawn combiner's tank wiring, so the lone bank now sits about 20 fF lower at every code and the whole tank close to where it was (the trim search then moved ff_cold and sf by one code). The lone bank was not run again after that change. The extracted bank gives a trim range of 13.7 % of 4.1 GHz at its worst corner, ff_cold (cap_bank bench, whole tank, extracted, CI run of 57615c5).

| Device | Type | Size | Purpose |
|--------|------|------|---------|
| xfix | cap_cmim | 2.95u x 2.95u (about 13.5 fF) | Fixed part, small because the drawn bank's wiring adds about 40 fF and the drawn combiner's 20.5 fF |
| unit capacitors | cap_cmim | 4u x 6.5u (40 fF), 15 in all | Binary units of 1, 2, 4 and 8 |
| unit switches | sg13_lv_nmos | l=0.13u, w=110u ng=22, 15 in all | Unit switches, 5 um fingers |
| unit gate feeds | rhigh | w=0.5u l=40u (120 kohm), 15 in all | Gate feeds |
| drain pull-downs | rhigh | w=0.5u l=40u (120 kohm), one a bit | Off drains held at 0 V |

## Tunable resistor

```
.subckt tunable_resistor tank width vss
```

| Pin | Direction | Description |
|-----|-----------|-------------|
| tank | inout | Tank node |
| width | in | Analog, 0 V (off, narrow pulse) to vdd (lowest resistance, wide pulse) |
| vss | supply | Ground |

An NMOS (w=6.4u, l=0.8u) runs from an internal node to vss. A 1.0 pF cap_cmim couples the node to the tank (39 ohm at 4.1 GHz) and a 290 kohm rhigh holds it at 0 V DC, so the source sits at vss and the gate has the whole 0 V to vdd range.

A plain MOS resistor is not odd-symmetric. Its triode current has a square-law term that lowers the conductance as the swing grows and makes a positive kick ring differently from a negative one. We feed the gate through a 120 kohm rhigh and split it to the node and to vss with two cap_cmim, so at RF the gate rides on half the node swing and the square-law term cancels. The split is not even. The device's own gate-to-bulk and gate-to-source capacitance already sits on the vss side, so xcgs (10 fF) is much smaller than xcgn (43 fF). We set xcgs for the smallest second harmonic in the current of a lone resistor copy driven by a 0.3 V, 4.1 GHz sine at width = vdd. The long channel avoids the velocity saturation that made a 0.13 um device drop 28% in conductance over a 0.35 V swing.

| Second harmonic of the resistor current, 0.3 V sine at width = vdd | tt | ss_hot | ff_cold |
|----|----|----|----|
| Present split (xcgn 43 fF, xcgs 10 fF) | 0.10% | 0.58% | 0.22% |
| Even split (43 fF each), same device | 1.16% | 1.37% | 0.87% |
| First device (w=2.3u, 14 fF each) | 1.40% | 1.57% | 1.11% |

The coupling capacitor is large on purpose. Its reactance in series with the device shows at the tank as a capacitance that grows as `width` rises. The pulse bench chooses the capacitor code at width = vdd and only then trims `width` down, so this capacitance moves the band up after the code is chosen. On a 7.2 um device with a 0.49 pF coupling capacitor the tank capacitance moved by 26 fF between width = 0 V and vdd, and at tt the band ended at 5.12 GHz after the trim. With 1.0 pF and the present 6.4 um device it moves by 14 fF, and tt ends at 5.09 GHz.

We sized the device on the whole transmitter rather than on the tank testbench. The testbench estimate 3 f0/Q holds for the tank voltage but not at rfout. The first device (1.18 kohm, loaded Q 7.5 on the testbench) promised 1.63 GHz at tt, and the pulse bench measured 1.27 GHz with `width` at vdd. Two things narrow the band at rfout. The output high-pass network holds the lower -10 dB edge near 3.2 GHz, so the band widens almost only on its upper side. The buffer's switch-on transient, about 1 ns ahead of the pulse and of the same sign for both polarities, adds a ripple of 1 to 2 dB with a 1 GHz period, so the -10 dB edges move in steps rather than smoothly. In the transmitter at tt, a loaded Q of 5.9 (the first device with 1.5 kohm more across the tank) gave 1.66 GHz at rfout, and Q 5.2 gave 1.82 GHz. The device gives 420 ohm at width = 1.2 V at tt and 630 ohm at ss_hot, which puts width = vdd at 1.75 GHz or more at every corner except fs (see the known gaps) and leaves the per-corner trim room to land on 1.6 GHz.

The narrow setting is not limited by the resistor. In the transmitter the tank's own decay gives a loaded Q of 10.8 at width = 0 V at both tt and ss_hot, with the coil's Q of 12 taking most of the loss. The wider narrow-setting band at ss_hot comes from the rfout waveform, where the smaller pulse at that corner (86 mVpp against 151 mVpp at tt, code 11) sits on the same switch-on transient. The resistor's off-state loss (about 110 kohm) costs about 0.5% of the narrow Q.

| Device | Type | Size | Purpose |
|--------|------|------|---------|
| xcc | cap_cmim | 26u x 26u (1.0 pF) | Couples the node to the tank |
| xrh | rhigh | w=0.5u l=100u (290 kohm) | Holds the node at 0 V |
| xrg | rhigh | w=0.5u l=40u (120 kohm) | Gate feed from `width` |
| xcgn | cap_cmim | 5.3u x 5.3u (43 fF) | Node side of the gate split |
| xcgs | cap_cmim | 2.5u x 2.5u (10 fF) | vss side of the gate split |
| xm | sg13_lv_nmos | w=6.4u l=0.8u ng=4 | The resistor |

## Testbench

The testbench (`benches/blocks/tank.sp`) builds the tank around the two blocks: the coil as 2.0 nH in series with 4.29 ohm to a 0.6 V mid rail with 40 pF, 30 fF at each coil end, and the other blocks on the tank as 0.15 pF and 15 kohm. It first sweeps all 16 codes in AC at the wide setting and takes f0 where the tank impedance is real. The bank's parallel resistance is read at that f0 from a lone copy of the bank driven by a voltage source, so the coil does not enter the figure. The tank capacitance per code is 1/((2 pi f0)^2 L), and the range and steps are given against code 8. The best code is the one with f0 nearest 4.1 GHz.

At the best code, a lone copy of the resistor gives its parallel resistance and capacitance at the wide and off settings. The same copy takes a 4.1 GHz sine of 0.02 V and then 0.35 V amplitude, and its conductance is taken from the power dissipated over 15 periods. The tank itself takes a 3 mA, 110 ps current kick (0.33 pC, 20 ps edges) of each sign at the wide setting and a positive kick at the narrow setting. Q comes from the decay of the swing over four periods, and the bandwidth is estimated as 3 f0/Q. This estimate describes the tank voltage and reads well above the band at rfout (see the tunable resistor above), so we use the testbench for Q, linearity and trim range and judge the bandwidth on the pulse bench.

| Figure | Meaning |
|--------|---------|
| codeN_f0_ghz, codeN_rbank_kohm | f0 and bank parallel resistance at code N |
| range_low_pct, range_high_pct | Tank capacitance at code 0 and code 15 against code 8 |
| max_step_pct | Largest tank capacitance step against code 8 |
| rbank_min_kohm | Lowest bank resistance over all codes |
| best_code, f0_ghz, rbank_kohm | Code nearest 4.1 GHz, its f0 (wide setting) and bank resistance |
| r_wide_ohm, c_wide_ff | Resistor at width = vdd, parallel form |
| r_off_kohm, c_off_ff | Resistor at width = 0 V, parallel form |
| f0_narrow_ghz | f0 at the best code, narrow setting |
| conductance_spread_pct | Conductance at 0.35 V against 0.02 V sine amplitude |
| q_wide, q_narrow, bw_wide_ghz, bw_narrow_ghz | Loaded Q and -10 dB bandwidth estimate from the kick |
| vpp_up_mv, vpp_down_mv, vpp_asym_pct | Tank peak-to-peak for a positive and a negative kick, wide setting |
| vpp_narrow_mv | Tank peak-to-peak, narrow setting |

## Results

All figures below come from the schematic (no layout parasitics), run in ngspice-45 with the testbench as it stands, swapping only its model section for each corner. The model lines name the libraries without a path, so they were given the PDK's full paths. The corners are tt (1.2 V, 27 C), ss_hot (mos_ss, res_wcs, cap_wcs, 1.08 V, 85 C), ff_cold (mos_ff, res_bcs, cap_bcs, 1.32 V, -40 C), sf and fs (1.2 V, 27 C).

| Figure | tt | ss_hot | ff_cold | sf | fs |
|--------|----|--------|---------|----|----|
| best_code | 6 | 3 | 8 | 6 | 6 |
| f0_ghz | 4.089 | 4.106 | 4.117 | 4.088 | 4.090 |
| f0_narrow_ghz | 4.128 | 4.130 | 4.195 | 4.125 | 4.130 |
| rbank_kohm | 29.4 | 33.8 | 29.9 | 29.1 | 29.3 |
| rbank_min_kohm | 15.8 | 10.3 | 22.2 | 15.5 | 15.8 |
| range_low_pct | -15.3 | -16.3 | -14.2 | -15.2 | -15.4 |
| range_high_pct | 13.4 | 14.2 | 12.4 | 13.3 | 13.5 |
| max_step_pct | 1.99 | 2.11 | 1.85 | 1.98 | 2.01 |
| r_wide_ohm | 418 | 634 | 281 | 428 | 410 |
| c_wide_ff | 34.8 | 30.2 | 46.9 | 34.3 | 35.2 |
| r_off_kohm | 111 | 121 | 98 | 111 | 111 |
| c_off_ff | 20.8 | 21.8 | 19.8 | 20.8 | 20.8 |
| conductance_spread_pct | -1.7 | -1.5 | -2.1 | -2.0 | -1.5 |
| q_wide | 4.67 | 5.87 | 3.56 | 4.74 | 4.61 |
| q_narrow | 11.31 | 11.38 | 10.93 | 11.31 | 11.30 |
| bw_wide_ghz | 2.63 | 2.10 | 3.47 | 2.59 | 2.66 |
| bw_narrow_ghz | 1.08 | 1.08 | 1.13 | 1.08 | 1.09 |
| vpp_up_mv | 377.1 | 413.6 | 344.4 | 379.5 | 375.4 |
| vpp_down_mv | 377.2 | 413.5 | 344.5 | 379.5 | 375.5 |
| vpp_asym_pct | -0.01 | 0.02 | -0.03 | 0.00 | -0.02 |
| vpp_narrow_mv | 497.8 | 498.4 | 508.6 | 497.4 | 498.2 |

The code sweep at the three main corners is given below. The resistor's capacitance is part of the tank, so these frequencies include it.

| Code | tt f0 (GHz) | tt R (kohm) | ss_hot f0 (GHz) | ss_hot R (kohm) | ff_cold f0 (GHz) | ff_cold R (kohm) |
|------|-------------|-------------|-----------------|-----------------|------------------|------------------|
| 0 | 4.356 | 110.3 | 4.252 | 109.0 | 4.445 | 110.1 |
| 1 | 4.309 | 78.9 | 4.202 | 63.1 | 4.400 | 91.3 |
| 2 | 4.262 | 56.9 | 4.153 | 42.3 | 4.356 | 69.8 |
| 3 | 4.217 | 48.2 | 4.106 | 33.8 | 4.314 | 62.8 |
| 4 | 4.172 | 36.9 | 4.060 | 26.0 | 4.272 | 47.8 |
| 5 | 4.130 | 33.5 | 4.016 | 22.9 | 4.233 | 44.9 |
| 6 | 4.089 | 29.4 | 3.973 | 19.9 | 4.193 | 39.7 |
| 7 | 4.049 | 27.4 | 3.933 | 18.2 | 4.156 | 38.0 |
| 8 | 4.009 | 22.4 | 3.891 | 15.3 | 4.117 | 29.9 |
| 9 | 3.971 | 21.4 | 3.852 | 14.4 | 4.082 | 29.1 |
| 10 | 3.935 | 19.9 | 3.814 | 13.3 | 4.046 | 27.1 |
| 11 | 3.899 | 19.2 | 3.778 | 12.7 | 4.013 | 26.6 |
| 12 | 3.864 | 17.5 | 3.742 | 11.7 | 3.979 | 23.9 |
| 13 | 3.830 | 17.0 | 3.707 | 11.2 | 3.946 | 23.6 |
| 14 | 3.797 | 16.2 | 3.674 | 10.7 | 3.915 | 22.5 |
| 15 | 3.765 | 15.8 | 3.641 | 10.3 | 3.884 | 22.2 |

## Transmitter results

The pulse bench (`signoff sim signoff/hogpulse.toml pulse --corner CORNER`) gives the figures below on the schematic, nominal sample. It chooses the capacitor code at width = vdd, bisects `width` for 1.6 GHz on a single data-1 pulse at code 11, and then measures a data-1 and a data-0 pulse at each amplitude code. The wide bandwidth is the smaller of the two pulses and the narrow bandwidth the larger. The first device (w=2.3u, 0.49 pF coupling, even 14 fF split) is given for comparison.

| Corner | Device | Code | width (V) | bw at width = vdd (GHz) | Band (GHz) | bw_wide 11 / 10 / 01 (GHz) | bw_narrow, worst code (GHz) |
|--------|--------|------|-----------|--------------------------|------------|----------------------------|-----------------------------|
| tt | first | 12 | 1.20 | 1.27 | 3.29 to 4.77 | 1.27 / 1.23 / 1.22 | 1.04 |
| tt | present | 8 | 0.79 | 1.98 | 3.27 to 5.09 | 1.69 / 1.48 / 1.39 | 1.10 |
| ss_hot | first | 4 | 1.08 | 1.51 | 3.32 to 4.89 | 1.42 / 1.43 / 1.03 | 1.28 |
| ss_hot | present | 5 | 0.78 | 1.75 | 3.24 to 4.86 | 1.49 / 1.49 / 1.49 | 1.20 |
| fs | first | 13 | 1.20 | 1.23 | 3.30 to 4.75 | 1.23 / 1.21 / 1.18 | 1.01 |
| fs | present | 12 | 1.20 | 1.48 | 3.14 to 4.98 | 1.48 / 1.44 / 1.39 | 0.98 |
| sf | present | 12 | 0.79 | 1.95 | 3.16 to 4.82 | 1.53 / 1.44 / 1.39 | 1.15 |
| ff_cold | present | 15 | 0.70 | 2.44 | 3.24 to 4.98 | 1.51 / 1.50 / 1.49 | 1.15 |

The trim pulse now reaches 1.6 GHz at tt, ss_hot, sf and ff_cold, and the narrow setting stays at or under 1.20 GHz at every corner run. At ss_hot the narrow band fell from 1.28 to 1.20 GHz while the tank's own narrow Q stayed at 10.8. On single data-1 pulses at ss_hot the first device gave 1.25 GHz at code 4 and 1.21 GHz at code 5, and the present one 1.23 and 1.19 GHz, so the gain comes from the new code and from the lower tank frequency, not from less loss.

The pulse is a little smaller with more damping. At code 11 the wide pulse is 151 mVpp at tt and 86 mVpp at ss_hot, against 155 and 94 mVpp with the first device at width = vdd.

## Known gaps

- fs does not reach 1.6 GHz. Its data-1 pulse is about two thirds of its data-0 pulse (asymmetry near -42% at code 11 with either device), so the buffer's switch-on transient is large beside it, and its spectrum sits just under -10 dB from 3.2 to 3.4 GHz. `width` stays at vdd with 1.48 GHz. More damping does not help. With 500 ohm more across the tank the shoulder rose over -10 dB and the lower edge dropped to 2.95 GHz, outside the band. This waits for the kick path and the buffer's switch-on transient.
- At ff_cold the pulse bench chooses code 15, the end of the bank. At width = vdd the tank is damped to Q 3.6 (testbench), the lower edge at rfout is held by the output high-pass, and the band centre moves only about 7 MHz per code, so no code brings it down to 4.1 GHz. After the trim (0.70 V) the band is 3.24 to 4.98 GHz, so code 15 is about right for that corner. Choosing the code after `width` is set would avoid this, and would also let the bank be centred again.
- The bisection trims on one data-1 pulse, so the measured wide bandwidth (the smaller of a data-1 and a data-0 pulse) lands under 1.6 GHz. At codes 10 and 01 it is lower still (1.39 GHz at tt, code 01), because of the kick path.
- Because of the 1 GHz ripple at rfout, the bandwidth moves in steps as `width` changes. At tt the trim lands at 1.69 GHz rather than 1.6 GHz, with the upper edge at 5.09 GHz.
- At ss_hot the bank drops below 12 kohm at codes 12 to 15 (10.3 kohm at code 15). Those codes are not used there. The pulse bench chooses code 5 (22.9 kohm) at ss_hot.
- At ff_cold the high side of the range is 12.4% against code 8 on the testbench.
- The kick swings the tank by about 0.2 V to 0.27 V, not 0.35 V, so the conductance spread is measured with the 0.35 V sine on the lone resistor copy.
- The bank and the resistor are drawn (layout/cap_bank.py, layout/tunable_resistor.py) and the transmitter simulates their extracted netlists. The figures in the sections above come from the first schematic and the hand bench, and were not repeated on the drawn blocks except where stated.
