# Tank and kick wiring of the first drawn combiner

## First drawing

The first layout of this revision kept the row-and-channel drawing of the earlier attempt. Every unit's gating devices sat in one long N row and one long P row, with the switches in their own rows, a Metal3 channel between rows and a Metal4 spine for each net that met more than one channel. Tracks were shared between nets whose spans did not overlap, so the channels were far thinner than before. The block was DRC and LVS clean. Extraction (`signoff extract signoff/combiner.toml`) gave the wiring capacitance in the first column of the table.

| Net | First drawing | Second drawing |
|---|---|---|
| tank | 69 fF | 20.5 fF |
| kick_up_b | 41 fF | 13.6 fF |
| kick_down | 57 fF | 14.1 fF |
| NOR output (up3_m) | 13 fF | 7.4 fF |
| push switch gate (up_b3) | 7 fF | 9.9 fF |

The kicks bench still balanced at tt, but the whole transmitter failed at ss_hot (`signoff sim signoff/hogpulse.toml pulse --corner ss_hot`, combiner extracted, with the gating and bias as they were then). The code-11 pulse fell to 171 mV against 302 mV for the schematic, the lower band edge to 3.08 GHz, the sum of a data-1 and a data-0 pulse to 9.6 dB under the pulse, and the trim table went stale. The switches of the four units were spread over the whole 80 um width, so the tank and both kick nets ran the full width in two channels each, next to other tracks at 0.24 um spacing. The extra tank capacitance pulled the band down at the corner whose capacitor code is already 0, and the slow kick edges and the loaded NOR output weakened the push kick.

## Floor plan

The present drawing passes each kick up through one channel per stage. The first gates of each unit (NOR and NAND) sit in a row whose gates face down into the channel of the kick inputs and whose drains face up into the next channel, where the inverters' gates come down to meet them. The inverters hand on to the switch gates in the same way, and the eight switches sit together in the middle of the next row, so the tank spans 25 um of a single channel. Ports that stay in one channel are labelled on their own track, and only the rails and the code selects use spines in the field at the left edge. The sources follow in a common-centroid row above the switches.

In this floor plan kick_up_b and kick_down first lay on neighbouring tracks across the whole width, with 12.8 fF between them and 13 fF from kick_up_b to a code select beside it (31 fF and 21 fF in all). In the whole transmitter at ss_hot the data-0 pulse then came out 22 % below the data-1 pulse and the lower polarity reached only 243 mV. The kick inputs and the tank now each have a track of their own with an empty track on either side, which gives the figures in the second column of the table. We reran the code-11 stream of the pulse bench at ss_hot on copies of the netlist with some wiring capacitors removed or added. Without the kick inputs' wiring the pulses were balanced again (-1.4 %), while 5 fF more on either kick input moved the lag by under 0.5 ps, so the coupling between the two kicks did the damage rather than their load.

## Whole transmitter

We ran the pulse bench at ss_hot with the drawn combiner extracted inside the whole transmitter, in scratch copies at the trims table's code 0 and 0.7425 V (`signoff sim signoff/hogpulse.toml pulse --corner ss_hot`, bank and resistor extracted too). The drawn block adds 20.5 fF to the tank, so in these runs the bank's fixed capacitor was cut from 34 to 13.5 fF to give it back.

| Run | Lower band edge | Narrow band | Lag of data 0 behind data 1 | Sum under the pulse |
|---|---|---|---|---|
| product, combiner as schematic | 3.130 GHz | 1.251 GHz | -0.5 ps | 20.0 dB |
| product, combiner drawn | 3.118 GHz | 1.279 GHz | -5.1 ps | 16.4 dB |
| bias and gating of attempt 1 (note on the push and pull spread), combiner drawn | 3.092 GHz | 1.283 GHz | -5.6 ps | 15.9 dB |
| present bias and shorter close delay, combiner drawn | 3.167 GHz | 1.252 GHz | -5.5 ps | 16.1 dB |

The drawn block puts the polarity lag past its 5 ps row at ss_hot, with every bias tried so far. In an earlier run of the code-11 stream, copies of the netlist without the push chain's wiring or without the pull chain's wiring moved the lag from -5.2 to -2.7 and -3.8 ps, and one with only the tank's wiring to -0.1 ps, so it comes from the chains' wiring as a whole rather than from one net.

We then tried to win the lag back on the third row's circuit by speeding or slowing the push path.

| Change | Lower band edge | Narrow band | Lag |
|---|---|---|---|
| none | 3.092 GHz | 1.283 GHz | -5.6 ps |
| generator's push driver xu5, 4.8u / 2.4u | 3.136 GHz | 1.248 GHz | -5.5 ps |
| xu5, 6.4u / 3.2u | 3.064 GHz | 1.311 GHz | -6.0 ps |
| xu5, 7.2u / 3.6u | 3.045 GHz | 1.329 GHz | -6.3 ps |
| xu5 NMOS only, 3.4u | 3.028 GHz | 1.344 GHz | -6.2 ps |
| NOR kick input xup_1p, 8u | 3.088 GHz | 1.287 GHz | -4.9 ps |
| xup_1p, 10u in two fingers | 3.089 GHz | 1.300 GHz | -4.7 ps |
| xup_1p, 12u in two fingers | 3.095 GHz | 1.301 GHz | -4.7 ps |
| xup_1p 12u and enable xup_2p 16u | 3.087 GHz | 1.310 GHz | -4.6 ps |
| inverter NMOS xup_3n, 5u | 3.073 GHz | 1.302 GHz | -5.4 ps |
| xup_1p 10u and the push NAND's PMOS (xm5p, xm6p) 12u | 3.023 GHz | 1.386 GHz | -3.5 ps |
| xup_1p 10u, xup_3n 5u and xu5 NMOS 3.2u | 2.992 GHz | 1.407 GHz | -4.1 ps |

A faster NOR brings the lag back inside 5 ps, but every change that speeds the push kick also widens its spectrum at ss_hot, so the lower band edge falls below 3.1 GHz and the narrow band passes 1.3 GHz. A larger push driver in the generator loads the push NAND ahead of it and delays the kick, which makes the lag worse. No variant met both rows, because the slow push chain was not the cause.

## Coupling between the chains

A data-1 pulse meets the chains' edges in one order and a data-0 pulse in the other, so any coupling between a push net and a pull net loads each chain differently for the two data values. The second drawing had 31.6 fF of such coupling inside the block. On the extracted block at ss_hot the first push kick of a data-0 pulse reached the switch 20 ps shorter than the second push kick of a data-1 pulse (142 against 162 ps), while the schematic showed no difference. With only that coupling moved to ground in a copy of the netlist, the code-01 stream at ss_hot gave a lag of +0.4 ps instead of -5.2 ps and an asymmetry of -0.7 % instead of +4.1 %. The pair of kick inputs was the most sensitive, with 2.7 fF worth about 2.8 ps of lag.

The present drawing keeps push and pull nets off neighbouring tracks wherever their spans overlap, puts the code selects between kick_up_b and kick_down, and places the kick-input gates at the outer ends of the first gating row's groups. That leaves 8.6 fF of push-to-pull coupling. Its wiring, again for unit 3, is given below.

| Net | Present drawing |
|---|---|
| tank | 20.5 fF |
| kick_up_b | 14.5 fF |
| kick_down | 11.8 fF |
| NOR output (up3_m) | 7.6 fF |
| push switch gate (up_b3) | 10.1 fF |
| NAND output (down3_m) | 5.6 fF |
| pull switch gate (down3) | 4.7 fF |

| Run (pulse bench at ss_hot, combiner extracted, code 0 and 0.776 V from the table of 2a020a6) | Lower band edge | Narrow band | Lag |
|---|---|---|---|
| second drawing | 3.153 GHz | 1.252 GHz | -5.2 ps |
| push and pull nets apart (13.1 fF of coupling left), code-01 stream only | 3.136 GHz | | -4.3 ps |
| and the selects between the kick inputs, N row reordered (10.1 fF), code-01 stream only | 3.141 GHz | | -2.0 ps |
| and push on the lower tracks (8.6 fF) | 3.175 GHz | 1.234 GHz | -1.8 ps |
| present, pull sources re-centred, trims searched again (CI run of 57615c5) | 3.175 GHz | 1.234 GHz | -1.7 ps |

The whole transmitter now runs the extracted combiner, and the bank's fixed capacitor gives back its 20.5 fF of tank wiring (see the note on the tank). The figures at every corner are in the README.
