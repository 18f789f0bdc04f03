# Kick path that follows the tank

Every pulse is made of two kicks into the tank, a pull and a push half a tank period apart. Data 1 pulls first and data 0 pushes first. In the shipped generator the kick widths and their spacing come from gate delays after small starved ramps, so they follow the transistors' corner rather than the tank. At ss_hot the kicks are 143 to 170 ps wide against a 119 to 129 ps spacing, the kicks rather than the tank set the pulse centre, and the capacitor code runs to the end of the bank at ss_hot and ss_cold. The push side is formed by a NOR2 with series PMOS and the pull side by a NAND2, so the two sides also shape their kicks differently. This note gives the planned kick path, the runs that chose it, what the review of the plan found, and how far the first cut got. None of it is in the product yet. The product still runs the generator and combiner described in the README.

## Timing from charge packets

The planned generator makes its four edges (first kick start and end, second kick start and end) from four equal ramps on explicit MIM. One fire edge starts them together, and equal currents mirrored from iref discharge them. Each ramp node carries a base capacitor and two packet capacitors, one for the spacing and one for the width. While fire is low every ramp is precharged to vdd, and each packet is held either at vdd or at vss. When fire rises, the precharge is released first, the packets are then switched onto their ramps, and only after that does the ramp current start. A packet held at vss takes its charge off the ramp, so that ramp reaches the sense threshold earlier by

    t = vdd * C_packet / I

| Edge | Spacing packet | Width packet |
|---|---|---|
| first kick starts | vss | vss |
| first kick ends | vss | vdd |
| second kick starts | vdd | vss |
| second kick ends | vdd | vdd |

So the spacing is vdd C_s / I and both widths are vdd C_w / I. The four ramps have the same capacitance and current, so they cross the threshold with the same slope, and the threshold and the sense inverter's delay should drop out of every difference. A plain ramp with a larger capacitor for the later edge crosses with a shallower slope instead, and its inverter's delay then depends on that slope and on the corner.

## Runs that chose it

These came from scratch timing cores (ideal 10 uA reference, one sense inverter per ramp), run at six corners with one ngspice thread each. The figures are the times between the sense outputs' mid-supply crossings, in ps.

| Corner | Plain ramps, spacing | First packet core, spacing | Sequenced packet core, spacing | Sequenced core, first and second width |
|---|---|---|---|---|
| tt | 146 | 70 | 102 | 89, 90 |
| ss_hot | 162 | 66 | 109 | 95, 97 |
| ff_cold | 135 | 73 | 92 | 80, 81 |
| ss_cold | 178 | 69 | 109 | 95, 97 |
| fs | 149 | 74 | 101 | 88, 89 |
| sf | 144 | 67 | 104 | 91, 92 |

The plain ramps (30, 80, 70 and 120 fF) spread by 43 ps because their sense delays ran from 90 ps at ff_cold to 175 ps at ss_cold. The first packet core held its spacing within 5 %, but only because two errors offset each other. Its packets had not finished sharing when the ramps crossed, because the precharge device stayed on while they shared and the packet holders overlapped the share switches. The sequenced core (holders released first, precharge off with the share, ramp current about 200 ps later) makes both widths equal within 2 ps and keeps the widths at 0.87 of the spacing at every corner, which is what stops the kicks from overlapping their spacing. Its spacing still spreads by plus or minus 9 %. Separate runs at tt put that on the ramp current's rise with supply (+4.4 % for +10 % vdd, channel-length modulation in the 1 um sources), on the MIM corner (+7.2 % for wcs) and on the transistor corner (-5.3 % for ff), so the current source needs a cascode or a longer channel before the spacing can hold 5 ps.

## Findings of the review

The plan and the first packet core were reviewed before anything was built (doc/design_review.rst, B1 to B7). The review's own decks are outside the project. In short:

- B1. One extra inverter on the pull side leaves the pull switch gate 22 ps behind push at tt and 32 to 34 ps behind at ss_cold and ss_hot, with the pull gate 15 to 25 ps wider. A larger load on the push nand2 bought back only 5 ps.
- B2. The combiner's gating passes only 41 to 46 % of the charge of a 90 ps kick at ss_hot and ss_cold, because its 24u/12u input inverters do not swing fully within the kick.
- B3. The first packet core did not cancel the threshold (its packets were still 52 to 60 mV from their ramp at the crossing). The sequenced core above answers this.
- B4. Off the locked pairing of supply with process, the spacing moves by plus and minus 15 % between 1.08 and 1.32 V at tt, and by up to 31 ps at the crossings.
- B5. With mismatch the first core's spacing has a sigma of 4.0 ps over 30 seeds, which together with B1's skew would take the asymmetry's 3 sigma to about 11 %.
- B6. The tank's half period at the chosen code is 121.2 to 122.5 ps at all five corners, so switching the ramp current with the capacitor code would count the code's correction twice. The spacing is to be held constant instead.
- B7. The core's charge per pulse puts the energy at tt at about 21.1 pJ, over the 21 pJ that this change may use.

## First cut in the whole transmitter

A first cut of the sequenced core went into a scratch copy of the whole transmitter, with the combiner's new gating (both kicks active low, one input inverter per side, a nand2 per unit and side, one inverter per unit for the pull switch and an always-on transmission gate per unit that holds push back by as much). It made pulses at tt, ff_cold and fs, and none at ss_hot or ss_cold. Figures are from steady pulses of the mismatch deck's stream at tt's trims, schematic throughout.

| Corner | Push widths (ps) | Pull widths (ps) | Kick spacing (ps) | Push ahead of pull (ps) | Peak-to-peak at code 11 (mV) |
|---|---|---|---|---|---|
| tt | 91, 95 | 92, 102 | 115 | 5.6 | 417 to 421 |
| ff_cold | 80, 84 | 83, 85 | 98 | 3.6 | 537 to 543 |
| fs | 88, 99 | 90, 99 | 115 | 6.4 | 417 to 424 |
| ss_hot | no pulse | | | | 2 |
| ss_cold | no pulse | | | | 3 to 10 |

At ss_hot and ss_cold the kicks already come out of the generator as runts. With the side drivers widened to 24u/12u, the push merge gate reached only 0.68 V of a 1.08 V supply at ss_hot and the wire only dipped to 0.64 V, although the former's start and end edges were 120 ps apart. The formers (nand3, 6u P and 9u N), the merge nand2, the side driver, the combiner's input inverter and the unit's nand2 each drive three to five times their own input, so at ss_hot no stage swings fully within 100 ps, and the combiner then swallows what is left (finding B2). The chain needs a taper of about three per stage from the formers to the switch gates. The first cut also put the kick 0.45 ns later after the clock edge, because the packets need time to share before the ramps start. It therefore dropped one stage of the starved kick delay and would need a longer close delay in the on/off control to keep the window closing 3 ns after the kick. That is not done.

## What is next

1. A ramp current source with a cascode or a longer channel, so that the spacing holds within 5 ps over supply and the crossings (B4), sized for a spacing sigma of about 1 ps (B5), and the spacing held constant rather than switched with the code (B6).
2. A kick chain from the formers to the switch gates tapered by about three per stage, so that a 90 ps kick passes at ss_hot and ss_cold (B2), with the pull side's extra inverter cancelled by construction (B1), for example by the transmission-gate delay tried above, made part of a splitter whose two branches are drawn alike.
3. A longer close delay, and the energy recounted from the simulated core (B7).
4. The combiner's sources and bias mirrors with one channel length per mirror, so that push and pull charge match over the corners by construction (doc/failure_combiner_mirror_lengths.md).
