# Push and pull charge that part with mismatch and corners

The combiner's own row asks the push and pull kicks at code 11 to agree within 3 % at 3 sigma of 30 mismatch samples at tt. The block bench ("kicks") holds the tank at vdd/2, fires one push and one pull kick of 120 ps, and takes vbn and vbp from the bias block. The row is missed by a wide margin, and the nominal charge also parts over the corners. The figures below were taken with the re-sized gating of the set-aside drawing (doc/failure_combiner_gate_wiring.md), which moved the tt balance but not the spread.

| Run | tt nominal | 30 samples at tt, mean and 3 sigma | ss_hot nominal | ff_cold nominal |
|---|---|---|---|---|
| kicks, schematic | +0.6 % | 0.0 %, -11.1 to +11.1 % | -27.1 % | +18.0 % |
| kicks, extracted | -0.2 % | -0.9 %, -11.3 to +9.5 % | -32.7 % | +21.2 % |

## Mismatch

We drew each part of the circuit alone, with the sg13_lv instance parameter mm_ok=0 on every other device, in copies kept out of the product (30 samples, tt, schematic unless stated). The combiner's own devices give 0.63 % sigma on the extracted block. The bias block gives 3.5 %, almost all of it from three small devices:

| Bias device | Size | Sigma of push_pull_pct |
|---|---|---|
| xsn (NMOS copy of iref) | 2 um / 1 um | 2.27 % |
| xbnd (vbn diode) | 1.6 um / 0.5 um | 2.16 % |
| xin (iref diode) | 2 um / 1 um | 1.06 % |
| xsp (vsp diode) | 4 um / 1 um | 0.72 % |
| xbpm, xbpd, xbnm | | 0.44, 0.32, 0.31 % |

The pull reference passes through two more mirrors (xsn and xsp) than the push reference, so their errors do not cancel. A row of 3 % at 3 sigma leaves about 0.7 % sigma for the bias once the combiner's own 0.63 % is counted, so the bias devices need several times their present area.

## Corners

Two things move the charges apart over the corners. First, the reference currents are not what the bias block intends. Its diodes carry 35 uA (vbn) and 91 uA (vbp) at tt rather than 65 uA each, and the vbp current runs from 79 uA at ss_hot to 102 uA at ff_cold because its NMOS mirror (xbpm) sits at a drain voltage of vbp, only 0.19 V at ss_hot. The PMOS unit sources also run in triode with 0.26 to 0.47 V across them. With both switches held on, the push current is 1.02, 1.21 and 1.31 times the pull current at ss_hot, tt and ff_cold (schematic, operating point). Second, the two gate chains do not stretch or shrink the kick in the same way at the corners.

## Status

The row stays open. We tried a bias change on a copy of the bias block, with xbnm mirrored from vbp (13.5 um / 0.5 um), xbpd widened to 13.5 um and xbnd to 2.85 um, and the PMOS source halves widened to 45 um in 6 fingers so that the unit current stays set by the diode. It brought the static push to pull current ratio within 4 % at all three corners, but the kick charges still differ by -8 % at ss_hot and +20 % at ff_cold, and the mismatch was 1.78 % sigma (schematic). That change is not taken into the product.
