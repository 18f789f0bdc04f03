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

| Device | Type | Size | Purpose |
|--------|------|------|---------|
| xfix | cap_cmim | 10u x 9.2u (140 fF) | Puts code 7 on 4.1 GHz at tt |
| xc0 to xc3 | cap_cmim | 4u x 5.8u, 11.6u, 23.2u, 46.4u (36 to 284 fF) | Binary units |
| xm0 to xm3 | sg13_lv_nmos | l=0.13u, w=110u ng=22, 220u ng=44, 440u ng=88, 880u ng=176 | Unit switches, 5 um fingers |
| xrg0 to xrg3 | rhigh | w=0.5u l=40u (120 kohm) | Gate feeds |
| xrd0 to xrd3 | rhigh | w=0.5u l=40u (120 kohm) | Drain pull-downs |

## Tunable resistor

```
.subckt tunable_resistor tank width vss
```

| Pin | Direction | Description |
|-----|-----------|-------------|
| tank | inout | Tank node |
| width | in | Analog, 0 V (off, narrow pulse) to vdd (lowest resistance, wide pulse) |
| vss | supply | Ground |

An NMOS (w=2.3u, l=0.8u) runs from an internal node to vss. A 0.49 pF cap_cmim couples the node to the tank (80 ohm at 4.1 GHz) and a 290 kohm rhigh holds it at 0 V DC, so the source sits at vss and the gate has the whole 0 V to vdd range.

A plain MOS resistor is not odd-symmetric. Its triode current has a square-law term that lowers the conductance as the swing grows and makes a positive kick ring differently from a negative one. We feed the gate through a 120 kohm rhigh and split it to the node and to vss with two equal 14 fF cap_cmim, so at RF the gate rides on half the node swing and the square-law term cancels. Compared with the gate tied straight to `width`, this cut the kick polarity difference from 0.39% to 0.10% and the conductance change over a 0.35 V swing from 5.1% to 1.9% at tt. The long channel avoids the velocity saturation that made a 0.13 um device drop 28% in conductance over the same swing.

We sized the device for a loaded Q of 7.5 at tt rather than for exactly 1.4 kohm. The bank loads the tank by about 27 kohm at its working code instead of the 12 kohm budget, so 1.4 kohm would only give a Q of 7.95 (1.54 GHz). At 1.18 kohm the wide setting reaches Q 7.5 at tt and still gives a 1.44 GHz estimate at ss_hot, where `width` is already at its top. At the other corners `width` can be trimmed down from vdd.

| Device | Type | Size | Purpose |
|--------|------|------|---------|
| xcc | cap_cmim | 18u x 18u (0.49 pF) | Couples the node to the tank |
| xrh | rhigh | w=0.5u l=100u (290 kohm) | Holds the node at 0 V |
| xrg | rhigh | w=0.5u l=40u (120 kohm) | Gate feed from `width` |
| xcgn, xcgs | cap_cmim | 3u x 3u (14 fF each) | Split the gate between node and vss |
| xm | sg13_lv_nmos | w=2.3u l=0.8u ng=2 | The resistor |

## Testbench

The testbench (`benches/blocks/tank.sp`) builds the tank around the two blocks: the coil as 2.0 nH in series with 4.29 ohm to a 0.6 V mid rail with 40 pF, 30 fF at each coil end, and the other blocks on the tank as 0.15 pF and 15 kohm. It first sweeps all 16 codes in AC at the wide setting and takes f0 where the tank impedance is real. The bank's parallel resistance is read at that f0 from a lone copy of the bank driven by a voltage source, so the coil does not enter the figure. The tank capacitance per code is 1/((2 pi f0)^2 L), and the range and steps are given against code 8. The best code is the one with f0 nearest 4.1 GHz.

At the best code, a lone copy of the resistor gives its parallel resistance and capacitance at the wide and off settings. The same copy takes a 4.1 GHz sine of 0.02 V and then 0.35 V amplitude, and its conductance is taken from the power dissipated over 15 periods. The tank itself takes a 3 mA, 110 ps current kick (0.33 pC, 20 ps edges) of each sign at the wide setting and a positive kick at the narrow setting. Q comes from the decay of the swing over four periods, and the bandwidth is estimated as 3 f0/Q.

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

All figures below come from the schematic (no layout parasitics), run in ngspice-45 with the testbench as it stands, swapping only its model section for each corner. The corners are tt (1.2 V, 27 C), ss_hot (mos_ss, res_wcs, cap_wcs, 1.08 V, 85 C), ff_cold (mos_ff, res_bcs, cap_bcs, 1.32 V, -40 C), sf and fs (1.2 V, 27 C).

| Figure | tt | ss_hot | ff_cold | sf | fs |
|--------|----|--------|---------|----|----|
| best_code | 7 | 4 | 11 | 7 | 7 |
| f0_ghz | 4.096 | 4.096 | 4.085 | 4.094 | 4.098 |
| f0_narrow_ghz | 4.108 | 4.103 | 4.107 | 4.106 | 4.110 |
| rbank_kohm | 26.8 | 25.6 | 25.7 | 26.5 | 26.8 |
| rbank_min_kohm | 15.5 | 10.2 | 21.5 | 15.2 | 15.5 |
| range_low_pct | -15.5 | -16.5 | -14.4 | -15.4 | -15.6 |
| range_high_pct | 13.5 | 14.4 | 12.6 | 13.4 | 13.6 |
| max_step_pct | 2.02 | 2.14 | 1.88 | 2.01 | 2.04 |
| r_wide_ohm | 1175 | 1786 | 787 | 1207 | 1152 |
| c_wide_ff | 17.8 | 17.0 | 20.7 | 17.6 | 17.9 |
| r_off_kohm | 149 | 164 | 131 | 149 | 149 |
| c_off_ff | 13.5 | 14.3 | 12.8 | 13.5 | 13.5 |
| conductance_spread_pct | -1.9 | -1.8 | -2.3 | -2.3 | -1.7 |
| q_wide | 7.54 | 8.51 | 6.44 | 7.60 | 7.49 |
| q_narrow | 11.28 | 11.27 | 11.26 | 11.28 | 11.29 |
| bw_wide_ghz | 1.63 | 1.44 | 1.90 | 1.62 | 1.64 |
| bw_narrow_ghz | 1.09 | 1.09 | 1.09 | 1.09 | 1.09 |
| vpp_up_mv | 447.0 | 461.6 | 426.0 | 447.9 | 446.4 |
| vpp_down_mv | 447.5 | 462.0 | 426.4 | 448.4 | 446.8 |
| vpp_asym_pct | -0.10 | -0.09 | -0.10 | -0.10 | -0.09 |
| vpp_narrow_mv | 494.5 | 493.7 | 494.3 | 494.2 | 494.9 |

The code sweep at the three main corners is given below. Each corner's best code sits at least four codes from either end.

| Code | tt f0 (GHz) | tt R (kohm) | ss_hot f0 (GHz) | ss_hot R (kohm) | ff_cold f0 (GHz) | ff_cold R (kohm) |
|------|-------------|-------------|-----------------|-----------------|------------------|------------------|
| 0 | 4.411 | 109.5 | 4.292 | 108.3 | 4.533 | 108.9 |
| 1 | 4.362 | 77.8 | 4.241 | 62.2 | 4.487 | 89.4 |
| 2 | 4.314 | 55.9 | 4.191 | 41.7 | 4.441 | 68.1 |
| 3 | 4.268 | 47.2 | 4.143 | 33.3 | 4.397 | 60.9 |
| 4 | 4.222 | 36.2 | 4.096 | 25.6 | 4.354 | 46.4 |
| 5 | 4.179 | 32.8 | 4.051 | 22.5 | 4.313 | 43.5 |
| 6 | 4.136 | 28.8 | 4.007 | 19.6 | 4.272 | 38.5 |
| 7 | 4.096 | 26.8 | 3.966 | 17.9 | 4.233 | 36.7 |
| 8 | 4.054 | 22.0 | 3.923 | 15.1 | 4.193 | 29.0 |
| 9 | 4.016 | 20.9 | 3.884 | 14.2 | 4.157 | 28.1 |
| 10 | 3.978 | 19.5 | 3.845 | 13.1 | 4.120 | 26.3 |
| 11 | 3.942 | 18.8 | 3.808 | 12.5 | 4.085 | 25.7 |
| 12 | 3.906 | 17.1 | 3.771 | 11.5 | 4.050 | 23.2 |
| 13 | 3.871 | 16.6 | 3.736 | 11.1 | 4.017 | 22.8 |
| 14 | 3.837 | 15.8 | 3.701 | 10.5 | 3.984 | 21.7 |
| 15 | 3.805 | 15.5 | 3.668 | 10.2 | 3.953 | 21.5 |

## Known gaps

- At ss_hot the bank drops below 12 kohm at codes 12 to 15 (10.2 kohm at code 15). Those codes are not used there, because cap_wcs moves the ss_hot best code down to 4 (25.6 kohm). Holding 12 kohm at every code of ss_hot would need wider switches, and their off capacitance would take the range at tt below 13%.
- At ff_cold the high side of the range is 12.6% against code 8. This is still enough, because its best code is 11.
- The wide bandwidth estimate at ss_hot is 1.44 GHz, close to the 1.4 GHz pulse limit, with `width` already at vdd. The pulse bandwidth should be checked on the full transmitter.
- The resistor is 1.18 kohm at tt rather than 1.4 kohm, for the reason given above.
- The kick swings the tank by about 0.2 V to 0.27 V, not 0.35 V, so the conductance spread is measured with the 0.35 V sine on the lone resistor copy.
- No layout has been drawn. The 1.65 mm of switch width and the long rhigh feeds will add wiring capacitance and resistance that these figures do not include.
