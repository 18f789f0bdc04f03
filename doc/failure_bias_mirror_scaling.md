# Bias mirrors that could not simply be scaled

The combiner's push and pull references come from the bias block, and its small mirror devices (xsn, xbnd, xin and xsp) set most of the spread of push_pull_pct. We made them larger for matching, and the first try kept each device's W/L and multiplied both by the same factor. On the combiner's kicks bench (schematic, tt) vbn fell from 0.547 V to 0.340 V and the pull charge from 0.262 pC to 0.060 pC.

Two properties of the sg13_lv models caused this. The NMOS threshold falls with length: a diode at 10 uA and W/L = 2 sits at 0.462 V with L = 0.5 um, 0.419 V with 1 um and 0.338 V with 6 um. So a long xbnd at the old W/L carries its current at a much lower gate voltage than the 0.5 um unit sources, which then copy only a fraction of it. The second property is that a single finger wider than about 20 um models much weaker than the same width in fingers. The old xbnm (26 um in one finger) carried 35 uA where its ratio to xsp promises 65 uA, and xbpm (13 um) carried 91 uA. The present bias currents rest on those values.

The fit keeps every current and node of the old bias and fits the widths to them. Each device got its new length and a finger count that keeps fingers under about 10 um, and its width was then fitted on the operating point at tt (ngspice op, the combiner's kicks bench with its switches held on) to the old node voltage or current. The table gives the result.

| Node | Old, tt | New, tt | Old, ss_hot | New, ss_hot | Old, ff_cold | New, ff_cold |
|---|---|---|---|---|---|---|
| vsn | 0.419 | 0.419 | 0.453 | 0.453 | 0.389 | 0.387 |
| vsp | 0.600 | 0.600 | 0.451 | 0.443 | 0.758 | 0.765 |
| vgbuf | 0.691 | 0.691 | 0.727 | 0.734 | 0.664 | 0.658 |
| vmid | 0.600 | 0.600 | 0.540 | 0.540 | 0.660 | 0.660 |
| vbn | 0.547 | 0.547 | 0.595 | 0.605 | 0.504 | 0.492 |
| vbp | 0.330 | 0.330 | 0.185 | 0.184 | 0.499 | 0.521 |

Voltages are in V. Every node follows the old block at tt, and within 22 mV at the other corners. The long devices have less drain-voltage dependence than the 1 um ones they replace, so the copy of iref in xsn (10.6 uA at tt) reads 3.7 % higher at ss_hot and 4 % lower at ff_cold than before, and vsp and vgbuf move with it. The vsp drift speeds the timing blocks at ss_hot, which turned out to help the pulse spectrum there (see the note on the push and pull spread).
