# Kick path that follows the tank

Every pulse is made of two kicks into the tank, a pull and a push half a tank period apart. Data 1 pulls first and data 0 pushes first. In the shipped generator the kick widths and their spacing come from gate delays after small starved ramps, so they follow the transistors' corner rather than the tank. At ss_hot the kicks are 143 to 170 ps wide against a 119 to 129 ps spacing, the kicks rather than the tank set the pulse centre, and the capacitor code runs to the end of the bank at ss_hot and ss_cold. The push side is formed by a NOR2 with series PMOS and the pull side by a NAND2, so the two sides also shape their kicks differently. This note gives the planned kick path, the runs that chose it, what the two reviews of the plan found, and how far the scratch cuts got. None of it is in the product yet. The product still runs the generator and combiner described in the README.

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

The second plan below keeps this timing, but steps the packets' bottom plates from one driver instead of sharing held packets through switches.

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

A first cut of the sequenced core went into a scratch copy of the whole transmitter, with the combiner's new gating (both kicks active low, one input inverter per side, a nand2 per unit and side, one inverter per unit for the pull switch and an always-on transmission gate per unit that holds push back by as much). It made pulses at tt, ff_cold and fs, and none at ss_hot or ss_cold. At the slow corners the kicks already came out of the generator as runts, and no retapering of the chain saved them (doc/failure_kick_pulse_chain.md). An inverter of this kit driving four of its own takes 76 to 81 ps at tt and 118 to 125 ps at ss_hot and ss_cold, so a kick of about 100 ps cannot pass a chain of gates there.

## Second plan: edges to the units

The kicks now travel as edges. A slow chain only delays an edge, while it shaves a pulse.

1. Timing core. Four equal ramps on MIM, each with a base capacitor and a spacing and a width packet. The ramp currents start first, into the still-on precharge devices, so their switching transient is over before the ramps are let go. One driver then steps the packets' bottom plates from vdd to vss, so no switch touches the ramp node and only MIM sets the step (t = vdd C / I). The sources are cascoded, so their current does not follow the ramp voltage, and they stop once the last ramp has crossed. A capacitor driven from the switch signal takes back the charge that the sources' gates give the reference line. The spacing is held constant, not switched with the capacitor code (B6).
2. Steering. Data 1 sends the first kick's edges to the pull side and the second kick's to the push side, data 0 the reverse, through transmission gates on a buffered data select.
3. Four edge wires to the combiner (push start, push end, pull start, pull end), each through the same driver. The end edges take one light inverter more, at the start of their driver, so that each unit sees a rising start and a falling end and the end re-arms after the start has dropped at reset.
4. In each combiner unit the kick is formed by a nand3 of start, end and unit select. The push nand3 drives its PMOS switch gate itself, and the pull nand3 drives an inverter into its NMOS switch gate. The push input inverters are weaker and carry a MIM load, which holds push back by about that inverter.
5. The close delay's three starved stages carry 31 fF of MIM each at 20 uA, because the kicks now reach the switches about 0.9 ns after fire.
6. Every ramp and timing node carries explicit MIM, and the generator's nodes carry estimated wire loads until it is drawn.

The plan's first scratch cut was reviewed before it was built into anything, with simulations of the review's own (doc/design_review.rst, E1 to E8). That cut lost the first kick at ss (E1), did not swing the switch gates at ss (E2), parted push and pull widths at fs and sf (E3), missed the spacing at every corner (E4), had a spacing sigma of 8 ps over ten mismatch seeds (E5), let the first pulse after idle come late (E6), closed the window too early (E7), and cost about 4 pJ more per pulse (E8). The rows say what the later cuts mended.

## Later cut in the whole transmitter

A later cut (buffered select, push nand3 on its switch gate, cascoded sources, ramps stopped after the last crossing, the lean core and drivers, the product's combiner sources, an end inverter in each unit) ran through the pulse bench at all five locked corners, with the trims from its own whole-range search. These are schematic figures from scratch runs of the pulse bench, code 11 for the kick figures, and none of them is in the product.

| Corner | Code, width (V) | Lower edge (GHz) | Upper edge (GHz) | Narrow band (GHz) | Peak-to-peak (mV) | Lag (ps) | Sum (dB) | First pulse (ps) | Spacing less half period (ps) | Push, pull width (ps) | Skew (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 8, 0.600 | 3.277 | 4.912 | 1.246 | 466 | 0.6 | 18.2 | -0.87 | +5.3 | 114.7, 122.7 | +1.3 |
| ss_hot | 3, 0.540 | 3.320 | 4.976 | 1.346 | 337 | 1.9 | 19.6 | -0.66 | +10.9 | 161.1, 160.7 | +9.9 |
| ss_cold | 2, 0.506 | 3.309 | 5.050 | 1.381 | 356 | -2.2 | 17.4 | -0.17 | +20.0 | 160.0, 160.9 | +10.2 |
| ff_cold | 15, 0.660 | 3.259 | 4.864 | 1.121 | 521 | 0.3 | 16.8 | -0.92 | -4.3 | 86.6, 95.5 | -2.2 |
| fs | 7, 0.525 | 3.321 | 4.940 | 1.296 | 493 | 0.9 | 16.8 | -1.13 | +7.5 | 121.1, 126.3 | +2.4 |

Against the product's figures, the lower band edge at ss_cold (3.31 GHz against 3.08), the capacitor code at the slow corners (2 and 3 against 0) and the first pulse are better. The narrow band misses at ss_hot and ss_cold, the sum stays under 20 dB, and the code runs to the bank's end at ff_cold instead. Both code ends come from the same cause. The kick widths still carry most of a gate chain's delay, so they run from about 90 ps at ff_cold to 160 ps at ss, wider than the spacing at ss. There the wide kicks drag the pulse's centre down and the tank rings at 4.4 to 4.5 GHz under a pulse centred at 4.1 GHz. At ff_cold the narrow kicks push the centre up. The spacing is measured against the half period that the tank rings at after the kicks, so it misses for the same reason.

The width's delay part was traced on a scratch bench with the tank held at mid-supply. At tt the unit's end inverter added 57 ps and the nand3's slower rise another 15 ps to a 42 ps packet, and at ss_hot 92 and 21 ps. Moving the end edge's inversion to the start of its driver in the generator, and dropping the units' end inverters, made the widths follow the packet much more closely. With a 1.8 um width packet the widths were 100 and 102 ps at ff_cold, 113 and 117 ps at tt, 112 and 118 ps at fs and 124 and 130 ps at ss_hot, against spacings of 120.5 to 123.0 ps, with push 4 to 10 ps ahead of pull. That bench used combiner sources matched to their diodes' lengths, which are not in the product either, and with them the push switch gate fell only to 0.20 V at ss_hot, so push delivered about half of pull's charge there. Larger nand3s to fix that loaded the input inverters and moved the skew by 20 to 50 ps, so the chain needs sizing as a whole.

On a scratch bench of bias, generator, on/off control and combiner with the tank held at mid-supply, the later cut took 8.54 pJ per pulse at tt against 6.10 pJ for the product's blocks, about 2.4 pJ more than the product and 1.4 pJ over what this change may use.

## What is next

1. Size the edge drivers, the combiner's input inverters, the nand3s and the pull inverter together, for a full switch-gate swing within a 100 ps kick at ss_hot and ss_cold, widths within 3 ps and skew within a few ps at every corner, and widths at about 0.9 of the half period everywhere.
2. Hold the spacing against the half period at the crossings (E4) and size the sense inverters for about 1 ps of spacing sigma (E5).
3. Cut about 2.4 pJ per pulse from the core, the drivers and the combiner's gating (E8).
4. Draw the combiner with the new gating and the matched sources, with the layout script's assertions of the mirrored order and the dummies.
