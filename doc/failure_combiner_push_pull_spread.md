# Push and pull charge that part with mismatch and corners

The combiner's own row asks the push and pull kicks at code 11 to agree within 3 % at 3 sigma of 30 mismatch samples at tt. The block bench ("kicks") holds the tank at vdd/2, fires one push and one pull kick of 120 ps through 50 ohm, and takes vbn and vbp from the bias block. The row is not met. The product's bias and gating give the first row of the table on the drawn block, and the two attempts below met or nearly met the row but moved the whole transmitter at ss_hot.

| Run | 30 samples at tt: mean, sigma, 3 sigma range |
|---|---|
| product, extracted | +4.2 %, 3.45 %, -6.2 to +14.6 % |
| attempt 1 (long shared mirrors, enables doubled), extracted | -0.1 %, 0.89 %, -2.8 to +2.5 % |
| attempt 2 (long mirrors for the combiner only, enables doubled), extracted | -0.2 %, 1.11 %, -3.5 to +3.1 % |

## Mismatch

We drew each part of the circuit alone, with the sg13_lv instance parameter mm_ok=0 on every other device, in scratch copies kept out of the product (30 samples, tt, schematic). The bias block gave 3.5 % sigma, almost all from four small mirror devices.

| Bias device | Size | Sigma of push_pull_pct | Size in attempt 1 |
|---|---|---|---|
| xsn (NMOS copy of iref) | 2u / 1u | 2.27 % | 20.02u / 20u, 4 fingers |
| xbnd (vbn diode) | 1.6u / 0.5u | 2.16 % | 14.4u / 10u, 4 fingers |
| xin (iref diode) | 2u / 1u | 1.06 % | 19.33u / 20u, 4 fingers |
| xsp (vsp diode) | 4u / 1u | 0.72 % | 22.87u / 6u, 4 fingers |
| xbpm, xbpd, xbnm | | 0.44, 0.32, 0.31 % | long, with xgbm following xsp |

The pull reference passes through two more mirrors (xsn and xsp) than the push reference, so their errors do not cancel. In attempt 1 the resized devices carried the same currents at the same voltages at tt, which took a fit of every width (see the note on the bias mirror scaling), and the bias block alone gave 0.33 % sigma.

That left the combiner's own devices in front, at 1.04 % sigma. Split by group, the gating gave 0.76 %, the sources 0.46 % and the switches 0.40 %, and within the gating the push NOR (xup_1p, xup_2p, xup_1n, xup_2n) gave most of it. Attempt 1 doubled the enable devices in series with the kick inputs (xup_2p to 12 um and xdn_2n to 6 um, two fingers each). They sit on the static selects, so the load on kick_up_b and kick_down is unchanged. This cut the combiner's own spread to 0.94 % (schematic) and nearly doubled the push charge at ss_hot on the block bench. xbnd and xbpd then moved 3 % of the kick charge from push to pull to centre the row (vbn up 3.4 %, vbp up 4.5 % at tt).

## Whole transmitter

Both attempts moved the lower band edge at ss_hot below its limit, even with the combiner simulated as its schematic in the whole transmitter (`signoff sim signoff/hogpulse.toml pulse --corner ss_hot`, trims table's code 0 and 0.7425 V).

| Run | Lower band edge at ss_hot | Narrow band at ss_hot | Polarity lag at ss_hot |
|---|---|---|---|
| product | 3.130 GHz | 1.251 GHz | -0.5 ps |
| attempt 1 | 3.096 GHz | 1.267 GHz | +0.5 ps |
| attempt 2 | 3.047 GHz | 1.315 GHz | +0.1 ps |

At ss_hot the capacitor code is already 0 and the pulse centre lies near 3.92 GHz, where the kick spacing rather than the tank sets it. The long devices of attempt 1 drift differently with temperature, so vsp, which starves the generator's timing, sat 8 mV lower at ss_hot. Attempt 2 gave the timing blocks and the buffer replica their short mirrors back and fed xbnm from a long copy of its own, which took the vsp drift away but left the stronger kicks of the doubled enables and the moved vbn and vbp. The band edge fell further, so the kick strength at ss_hot matters more than vsp. Neither attempt is in the product. The row stays open until the bias can be matched without moving vbn, vbp and vsp over the corners, or the kick spacing follows the tank (see the note on the kick spacing).

## Corners

The nominal charges also part over the corners. In attempt 1 they differed by -27 % at ss_hot and +16 % at ff_cold on the extracted block. The PMOS unit sources run in triode with 0.26 to 0.47 V across them, so with both switches held on the push current is 1.02, 1.21 and 1.31 times the pull current at ss_hot, tt and ff_cold (schematic, operating point). The two gate chains also stretch or shrink the kick differently at the corners.
