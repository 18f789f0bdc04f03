# Push and pull charge that part with mismatch and corners

The combiner's own row asks the push and pull kicks at code 11 to agree within 3 % at 3 sigma of 30 mismatch samples at tt. The block bench ("kicks") holds the tank at vdd/2, fires one push and one pull kick of 120 ps through 50 ohm, and takes vbn and vbp from the bias block. With the first bias block the row missed by a wide margin. It is now met on the drawn block, with long bias mirrors whose widths keep the old node voltages and with the pull sources widened to centre the row.

| Run | 30 samples at tt: mean, sigma, 3 sigma range |
|---|---|
| short mirrors, extracted | +4.2 %, 3.45 %, -6.2 to +14.6 % |
| attempt 1 (long mirrors, enables doubled, vbn and vbp moved), extracted | -0.1 %, 0.89 %, -2.8 to +2.5 % |
| attempt 2 (long mirrors for the combiner only, enables doubled), extracted | -0.2 %, 1.11 %, -3.5 to +3.1 % |
| long mirrors at the old nodes, pull sources 17.8 um, second drawing, extracted | -0.3 %, 0.80 %, -2.7 to +2.1 % |
| present (pull sources 17.85 um, present drawing), extracted | -0.1 %, 0.75 %, -2.3 to +2.2 % |

## Mismatch

We drew each part of the circuit alone, with the sg13_lv instance parameter mm_ok=0 on every other device, in scratch copies kept out of the product (30 samples, tt, schematic). The short-mirror bias block gave 3.5 % sigma, almost all from four small mirror devices.

| Bias device | Short mirror | Sigma of push_pull_pct | Present size |
|---|---|---|---|
| xsn (NMOS copy of iref) | 2u / 1u | 2.27 % | 20.02u / 20u, 4 fingers |
| xbnd (vbn diode) | 1.6u / 0.5u | 2.16 % | 15.7u / 10u, 4 fingers |
| xin (iref diode) | 2u / 1u | 1.06 % | 19.33u / 20u, 4 fingers |
| xsp (vsp diode) | 4u / 1u | 0.72 % | 22.87u / 6u, 4 fingers |
| xbpm, xbpd, xbnm | | 0.44, 0.32, 0.31 % | long, with xgbm following xsp |

The pull reference passes through two more mirrors (xsn and xsp) than the push reference, so their errors do not cancel. The long devices carry the same currents at the same voltages at tt as the short ones did, which took a fit of every width (see the note on the bias mirror scaling). With them the bias block alone gives 0.33 % sigma, and the combiner's own devices are in front at about 1 %. Split by group, the gating gave 0.76 %, the sources 0.46 % and the switches 0.40 %.

## Attempts that moved the whole transmitter

Attempt 1 also doubled the enable devices in series with the kick inputs (xup_2p to 12 um and xdn_2n to 6 um, two fingers each), which cut the combiner's own spread to 0.94 % (schematic). xbnd and xbpd then moved 3 % of the kick charge from push to pull to centre the row (vbn up 3.4 %, vbp up 4.5 % at tt). Attempt 2 gave the timing blocks and the buffer replica their short mirrors back and fed xbnm from a long copy of its own. Both pulled the lower band edge of the whole transmitter at ss_hot below its limit, even with the combiner simulated as its schematic (`signoff sim signoff/hogpulse.toml pulse --corner ss_hot`, trims table's code 0 and 0.7425 V, before the window's close delay was shortened).

| Run | Lower band edge at ss_hot | Narrow band at ss_hot | Polarity lag at ss_hot |
|---|---|---|---|
| short mirrors | 3.130 GHz | 1.251 GHz | -0.5 ps |
| attempt 1 | 3.096 GHz | 1.267 GHz | +0.5 ps |
| attempt 2 | 3.047 GHz | 1.315 GHz | +0.1 ps |
| fitted mirrors at the old nodes, pull sources 17.8 um (the product's bias) | 3.181 GHz | 1.196 GHz | +0.7 ps |

At ss_hot the capacitor code is already 0 and the pulse centre lies near 3.9 GHz, so the lower band edge follows the spectrum of the kicks themselves. We read that spectrum from scratch decks of the generator, on/off control, combiner and bias with the tank held at vdd/2 at ss_hot, with vsp, vbn and vbp forced by ideal sources one at a time. The doubled push enable tilted the excitation down by about 2.2 dB (a 9 um enable still by 1.3 dB), while vbn 30 mV higher or vbp 9 mV higher did almost nothing. The long xsp drifts 8 mV lower at ss_hot than the short one, which speeds the timing blocks there and helps by about 0.9 dB. This ranked the three runs above in the same order as the pulse bench.

So the present bias keeps the long mirrors of attempt 1 with their vsp drift, refits xbnd and xbpd to put vbn and vbp back where the short mirrors had them at tt, and leaves the enable devices at their first sizes. The row is then centred by the combiner's own pull sources (xnsrc, 17 to 17.85 um), which makes the pull side stronger and shortens no kick. The routing change for the chains' coupling (see the note on the combiner's wiring loads) moved the row to +3.13 % at its upper end, and the last 0.05 um centred it again.

## Margin

The row's margin is thin, and part of what a run shows comes from the draw rather than the circuit. Shuffling the order of the device lines in one extracted netlist gives each device other random numbers, and over such shuffles the 30-sample sigma moved between 0.80 and 1.06 % (scratch kicks-bench runs outside the sign-off tool). On the netlist before the routing change two of three shuffles missed the row, and on the present one one of three. Most of the spread comes from the push NOR's series PMOS, chiefly the kick input xup_1p. Larger gating devices would make the row robust but load the generator's drivers, and they have not been tried.

## Corners

The nominal charges still part over the corners. In attempt 1 they differed by -27 % at ss_hot and +16 % at ff_cold on the extracted block. The PMOS unit sources run in triode with 0.26 to 0.47 V across them, so with both switches held on the push current is 1.02, 1.21 and 1.31 times the pull current at ss_hot, tt and ff_cold (schematic, operating point, short mirrors). The two gate chains also stretch or shrink the kick differently at the corners. The row is judged at tt, and the whole transmitter meets its band, lag and first-pulse rows at every corner with this bias.
