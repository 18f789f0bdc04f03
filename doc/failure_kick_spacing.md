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

Moving the tank does not help. The 1.9 nH coil put tt back on code 7, but it left the ends of the bank at ss_hot and ff_cold, and together with a lower buffer current it widened the narrow band at ss_hot past its limit (doc/failure_narrow_band.md), so the coil is back at 2.0 nH. The wide setting now aims at a 1.5 GHz band rather than 1.6 GHz, which keeps each band edge about 50 MHz further inside the band. A cure needs the excitation to follow the tank, either by switching the spacing ramp's current with the bank's code or by taking the kick widths from the ramps instead of from the gates that follow them. That is a change of architecture and has not been reviewed or built.
