# Push and pull charge that part with mismatch and corners

The combiner's own row asks the push and pull kicks at code 11 to agree within 3 % at 3 sigma of 30 mismatch samples at tt. The block bench ("kicks") holds the tank at vdd/2, fires one push and one pull kick of 120 ps through 50 ohm, and takes vbn and vbp from the bias block. The row was missed by a wide margin on the schematic, and it is now met on the extracted block.

| Run | tt nominal | 30 samples at tt: mean, sigma, 3 sigma range | ss_hot nominal | ff_cold nominal |
|---|---|---|---|---|
| kicks, schematic, before | +2.1 % | +1.7 %, 4.15 %, -10.7 to +14.2 % | -68.2 % | +24.2 % |
| kicks, extracted, present | -0.1 % | -0.1 %, 0.89 %, -2.8 to +2.5 % | -26.9 % | +15.5 % |

## Mismatch

We drew each part of the circuit alone, with the sg13_lv instance parameter mm_ok=0 on every other device, in scratch copies kept out of the product (30 samples, tt, schematic). The bias block gave 3.5 % sigma, almost all from four small mirror devices.

| Bias device | Size before | Sigma of push_pull_pct | Size now |
|---|---|---|---|
| xsn (NMOS copy of iref) | 2u / 1u | 2.27 % | 20.02u / 20u, 4 fingers |
| xbnd (vbn diode) | 1.6u / 0.5u | 2.16 % | 14.4u / 10u, 4 fingers |
| xin (iref diode) | 2u / 1u | 1.06 % | 19.33u / 20u, 4 fingers |
| xsp (vsp diode) | 4u / 1u | 0.72 % | 22.87u / 6u, 4 fingers |
| xbpm, xbpd, xbnm | | 0.44, 0.32, 0.31 % | long, with xgbm following xsp |

The pull reference passes through two more mirrors (xsn and xsp) than the push reference, so their errors do not cancel. The resized devices carry the same currents at the same voltages as before, which took a fit of every width (see the note on the bias mirror scaling). With them the bias block alone gives 0.33 % sigma.

That left the combiner's own devices in front, at 1.04 % sigma with the gating as it was. Split by group, the gating gave 0.76 %, the sources 0.46 % and the switches 0.40 %, and within the gating the push NOR (xup_1p, xup_2p, xup_1n, xup_2n) gave most of it. The enable devices in series with the kick inputs, xup_2p in the push NOR and xdn_2n in the pull NAND, were doubled to 12 um and 6 um in two fingers. They sit on the static selects, so the load on kick_up_b and kick_down is unchanged. This cut the combiner's own spread to 0.94 % (schematic) and nearly doubled the push charge at ss_hot, from 0.098 pC to 0.189 pC. The push charge at tt rose by 15 %, so xbnd and xbpd moved 3 % of the kick charge from push to pull to centre the row (vbn up 3.4 %, vbp up 4.5 %).

## Corners

The nominal charges still part over the corners, by -27 % at ss_hot and +16 % at ff_cold on the extracted block, against -68 % and +24 % before. Two things move them apart. The PMOS unit sources run in triode with 0.26 to 0.47 V across them, so with both switches held on the push current is 1.02, 1.21 and 1.31 times the pull current at ss_hot, tt and ff_cold (schematic, operating point, bias as before). The two gate chains also stretch or shrink the kick differently at the corners. The row holds at tt alone, and the whole transmitter shows whether the parting matters (see the note on the combiner's wiring loads).
