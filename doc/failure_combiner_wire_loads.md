# Tank and kick wiring of the first drawn combiner

## First drawing

The first layout of this revision kept the row-and-channel drawing of the earlier attempt. Every unit's gating devices sat in one long N row and one long P row, with the switches in their own rows, a Metal3 channel between rows and a Metal4 spine for each net that met more than one channel. Tracks were shared between nets whose spans did not overlap, so the channels were far thinner than before. The block was DRC and LVS clean. Extraction (`signoff extract signoff/combiner.toml`) gave the wiring capacitance in the first column of the table.

| Net | First drawing | Present drawing |
|---|---|---|
| tank | 69 fF | 20.5 fF |
| kick_up_b | 41 fF | 13.8 fF |
| kick_down | 57 fF | 14.2 fF |
| NOR output (up3_m) | 13 fF | 7.6 fF |
| push switch gate (up_b3) | 7 fF | 10 fF |

The kicks bench still balanced at tt, but the whole transmitter failed at ss_hot (`signoff sim signoff/hogpulse.toml pulse --corner ss_hot`, combiner extracted, with the gating and bias as they were then). The code-11 pulse fell to 171 mV against 302 mV for the schematic, the lower band edge to 3.08 GHz, the sum of a data-1 and a data-0 pulse to 9.6 dB under the pulse, and the trim table went stale. The switches of the four units were spread over the whole 80 um width, so the tank and both kick nets ran the full width in two channels each, next to other tracks at 0.24 um spacing. The extra tank capacitance pulled the band down at the corner whose capacitor code is already 0, and the slow kick edges and the loaded NOR output weakened the push kick.

## Present drawing

The present drawing passes each kick up through one channel per stage. The first gates of each unit (NOR and NAND) sit in a row whose gates face down into the channel of the kick inputs and whose drains face up into the next channel, where the inverters' gates come down to meet them. The inverters hand on to the switch gates in the same way, and the eight switches sit together in the middle of the next row, so the tank spans 25 um of a single channel. Ports that stay in one channel are labelled on their own track, and only the rails and the code selects use spines in the field at the left edge. The sources follow in a common-centroid row above the switches.

In this floor plan kick_up_b and kick_down first lay on neighbouring tracks across the whole width, with 12.8 fF between them and 13 fF from kick_up_b to a code select beside it (31 fF and 21 fF in all). In the whole transmitter at ss_hot the data-0 pulse then came out 22 % below the data-1 pulse and the lower polarity reached only 243 mV. The kick inputs and the tank now each have a track of their own with an empty track on either side, which gives the figures in the second column of the table. We reran the code-11 stream of the pulse bench at ss_hot on copies of the netlist with some wiring capacitors removed or added. Without the kick inputs' wiring the pulses were balanced again (-1.4 %), while 5 fF more on either kick input moved the lag by under 0.5 ps, so the coupling between the two kicks did the damage rather than their load.

## Whole transmitter

The pulse bench was run at tt and ss_hot on the drawn combiner (`signoff sim signoff/hogpulse.toml pulse --corner tt` and `--corner ss_hot`), and at ss_hot on a clean copy of the revision it branched from, all at the trims of that revision. The tt figures of the earlier revision are those of its last CI run, which agree with the ss_hot run here.

| Figure | tt, product | tt, drawn | ss_hot, product | ss_hot, drawn |
|---|---|---|---|---|
| Peak-to-peak, code 11, mean of both polarities | 443 mV | 454 mV | 302.9 mV | 301.6 mV |
| Peak-to-peak, code 11, lower polarity (vpp_top) | | 447.0 mV | 302.5 mV | 300.3 mV |
| Lower band edge, wide | 3.25 GHz | 3.22 GHz | 3.142 GHz | 3.102 GHz |
| Upper band edge, wide | 4.89 GHz | 4.81 GHz | 4.799 GHz | 4.716 GHz |
| Bandwidth, wide, worst code | 1.51 GHz | 1.45 GHz | 1.508 GHz | 1.475 GHz |
| Bandwidth, narrow, worst code | 1.19 GHz | 1.16 GHz | 1.244 GHz | 1.229 GHz |
| Lag of data 0 behind data 1, worst code | +0.8 ps | -0.9 ps | -0.2 ps | -6.0 ps |
| Sum of data 1 and data 0 under the pulse, worst code | 18.4 dB | 18.9 dB | 20.0 dB | 15.6 dB |
| Trims still the search's choice | yes | no (code 2) | yes | no (width) |

The 21 fF of tank wiring pulls the band down by about 40 MHz, which the capacitor code takes back at tt but not at ss_hot, where the code is already 0. The lag at ss_hot misses its row (5 ps). On the code-11 stream (-5.2 ps there), copies of the netlist without the push chain's wiring or without the pull chain's wiring moved it to -2.7 and -3.8 ps, and one with only the tank's wiring to -0.1 ps, so it comes from the chains' wiring as a whole rather than from one net. It stays listed as a miss.
