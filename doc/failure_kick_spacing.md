# Kick spacing that followed the process

With both sides firing on every pulse, the second kick must come half a tank period (about 122 ps at 4.1 GHz) after the first, because the two kicks then add in the tank. The excitation of the kick pair is 2|sin(pi f s)| for a spacing s, so it peaks at 1/(2 s). The first double-kick generator spaced its kicks by 119 ps at tt, 153 ps at ss_hot and 103 ps at ff_cold (block deck of the generator, combiner and bias with the tank held at vdd/2). At ss_hot the pair's excitation peaked at 3.3 GHz and pulled the pulse centre down to 3.72 GHz even at capacitor code 0, and the lower -10 dB edge fell to 2.93 GHz (pulse bench, schematic). At ff_cold it pushed the centre up until the bank ran out at code 15.

The ramps that should have set the spacing and the kick widths were not starved at all. Their switches were 2 um wide for currents of 56 uA (spacing) and 480 uA (widths), so the node under each switch sat 0.1 to 0.3 V above vss and pushed the 0.3 um mirror devices into triode. The switch, driven by a slow gate edge, then set the current, and the ramps spread with the process like plain gate delays.

The ramp switches are now 12 um wide, so the mirror sets the current, and the spacing ramp carries about 120 uA. The spacing is 117 to 132 ps over the five corners. The kick widths still come mostly from the gates after each ramp (92 to 170 ps from ff_cold to ss_hot), so at ss_hot the kicks still overlap their spacing by 20 to 45 ps, and the capacitor code still lands at the ends of the bank at ss_hot and ff_cold.

## Pulse centre against the capacitor code

With the drawn bank and resistor in the transmitter, the whole-range trim search (`make trims`, pulse bench, extracted bank and resistor, schematic elsewhere) with the tank coil briefly at 1.9 nH found these centres of a single code-11 pulse at width vdd:

| Corner | Code 0 | Code 7 | Code 15 | Chosen code |
|---|---|---|---|---|
| tt | | 4.101 GHz | | 7 |
| ss_hot | 4.093 GHz | 3.902 GHz | | 0 |
| ff_cold | | 4.300 GHz | 4.115 GHz | 15 |

The pulse centre moves by about 25 MHz per code step, while the tank's own resonance moves by about 38 MHz (the bank's trim range of 14 % over 15 steps, cap_bank bench, extracted). The rest is held back by the excitation, whose kick widths and spacing do not change with the code. At code 7 the centre spreads by 400 MHz from ss_hot to ff_cold, and the code's reach is about 370 MHz, so the search lands on the ends of the bank at ss_hot and ff_cold whatever the tank's centre.

Moving the tank does not help. The 1.9 nH coil put tt back on code 7, but it left the ends of the bank at ss_hot and ff_cold, and together with a lower buffer current it widened the narrow band at ss_hot past its limit (doc/failure_narrow_band.md), so the coil is back at 2.0 nH. The wide setting now aims at a 1.5 GHz band rather than 1.6 GHz, which keeps each band edge about 50 MHz further inside the band.

## What holds the excitation back

Single-pulse probe runs at code 7 (width at vdd, code 11, scratch decks of the whole transmitter with the extracted bank and resistor and the other blocks as schematics) show where the spread comes from. The kick widths are taken at half vdd on the gates of the first combiner unit's switches.

| Figure | ff_cold | tt | ss_hot |
|---|---|---|---|
| Pull kick width | 87 ps | 124 ps | 175 ps |
| Push kick width | 82 ps | 107 ps | 138 ps |
| Kick spacing | 105 ps | 112 ps | 130 ps |
| Pulse centre | 4.18 GHz | 3.99 GHz | 3.81 GHz |

A kick of width w weights the tank's spectrum by sinc(f w). At ff_cold that weight is nearly flat from 3.5 to 4.7 GHz, while at ss_hot it falls by about 7 dB over the same span and pulls the pulse centre down. When ideal kicks of 80 ps, spaced by 120 ps with 30 ps edges, were driven into the combiner at the same times at every corner, the centre spread at code 7 fell from 370 to 190 MHz (4.09, 4.00 and 3.90 GHz). Half of the spread is therefore the kick width and half the tank itself. The same ideal kicks did not pass the combiner's gating at ss_hot, where the pulse fell to 90 mV.

We tried five ways to close the gap. None is in the product.

| Attempt | Change (scratch copies) | Centre at code 7, ff_cold / tt / ss_hot | Why it was not taken |
|---|---|---|---|
| A | fire reaches the kick formers through two inverters that copy the ramp's sense stages, so their delays cancel, and each width ramp gets a cap_cmim of 6.5u x 6.5u | 4.10 / 3.91 / 3.79 GHz | The ramps themselves spread from 73 to 114 ps (to half vdd), because the ramp mirror's gate line (fast_bias) rises by about 20 mV when 48 fingers switch in, which lifts the ramp current by half at ff_cold. Smaller ramp caps gave runt kicks at tt and ss_hot. |
| B | A with 1 pF on fast_bias and 5.5u x 5.5u ramp caps | 4.09 / 3.94 / 3.81 GHz | The kicks leave the generator at 107, 134 and 139 ps, but at ss_hot the push kick never reaches the switch gate. The combiner's NOR2 (two 6 um PMOS in series) swallows a 131 ps kick there, and the pulse falls from 253 to 169 mV. |
| C | B with the generator's push driver at 8u/4u (and at 11.2u/5.6u) | 4.11 / 3.95 / 3.87 GHz | The spread falls to 235 MHz, but the push kick reaches the switch at 93 to 98 ps against 141 ps for the pull kick at ss_hot, and the pulse falls to 219 to 227 mV. Widening the NOR2 PMOS to 12 um loaded kick_up_b further and gave 72 ps and 192 mV. |
| D | A bank with 30 % larger units (52 fF, 143 um switches) and a 2u x 2u fixed part (schematic bank, generator as it is) | range over codes 0 to 15 at ss_hot 525 MHz against 465 MHz | The reach grew by only 13 %, because the excitation holds the pulse back more the further the tank moves from it, and every corner moved down by about 150 MHz. |
| E | B with the push driver of C, and in the combiner one shared 16u/8u inverter on kick_up_b feeding a NAND2 per unit (8 um NMOS in series) in place of each NOR2 and inverter | 4.14 / 3.97 / 3.90 GHz | The push kick now reaches the switch at 127 ps at ss_hot, and the spread falls to 234 MHz, about eight codes. The push side now runs ahead of the pull side, so the kicks are only 88 to 93 ps apart at the switches for data 1 and the spacing ramp and the balance of the two sides have to be set again. The code-7 pulse at ss_hot is 236 mV. The combiner's gating is changed, so its drawing has to follow. |

The weak link is the push path at ss_hot, from the generator's push driver through the wire and the four NOR2 gates to the switch. Shorter kicks need it to pass a kick of about 100 ps at ss_hot, so it has to be redesigned together with the combiner's gating before the kick widths can be taken from the ramps. Attempt E shows that a shared inverter and a NAND2 per unit pass such a kick, and it is the next step, together with a new spacing, a re-centred tank and the combiner's drawing. Until then the code lands on 0 at ss_hot and the row stays open.
