# Combiner sources that mirror devices of another length

Each combiner unit pushes with a PMOS source (30u/0.5u) biased from vbp and pulls with an NMOS source (17.85u/0.5u) biased from vbn. The diodes that make vbp and vbn are 2 um long (xbpd) and 10 um long (xbnd), for matching of the bias itself. A source of 0.5 um copies a 2 or 10 um diode with a ratio that depends on the threshold's roll-off with length and on channel-length modulation, and both move with the process, the temperature and the supply. The pull source's width was trimmed on the extracted block at tt, so tt matched and the other corners did not.

On the impulse generator's own kicks (combiner configuration, bench generator_kicks, extracted combiner, generator and on/off control as schematics, CI run of a135731) the two sides parted like this:

| Corner | Push (pC) | Pull (pC) | Push against pull | vmid shift in a settled stream |
|---|---|---|---|---|
| tt | 0.281 | 0.277 | +1.4 % | +2.4 mV |
| ss_hot | 0.198 | 0.284 | -35.8 % | -56.7 mV |
| ff_cold | 0.308 | 0.254 | +19.1 % | +28.3 mV |
| sf | 0.267 | 0.250 | +6.8 % | +10.4 mV |
| fs | 0.283 | 0.302 | -6.3 % | -10.9 mV |

At ss_hot vbp sits at 0.185 V on a 1.08 V supply (scratch run of the combiner bench), so by our estimate the PMOS source runs at about 0.4 V of overdrive, which leaves its switch little headroom above a tank held at 0.54 V. The review of the drawn core found the same pattern with ideal equal bench kicks (push against pull -65 % at ss_hot, +20 % at ff_cold on the combiner bench), so it lies in the sources and not in the generator.

The mend is to give each source and its diode one channel length, with the PMOS source widened at the same current for headroom, so that push and pull track each other by construction rather than by a trim at one corner. It is not built yet, and the two rows stay pending until it is.

## First attempt, not taken

A scratch copy, run by a helper outside the product, gave each mirror one channel length (PMOS sources 60u/1u against a 22.4u/1u diode, NMOS sources 48u/2u against a 14u/2u diode, the NMOS reference at 70 uA for the diode's matching) on the new gating of doc/kick_path.md. With ideal equal 120 ps kicks (combiner bench, code 11) push against pull fell from a 44-point spread over the five corners to 7.7 points on the schematic (+0.8 % at tt, -3.4 % at ss_hot, +3.2 % at ff_cold, +4.3 % at sf, -2.9 % at fs), and the PMOS source kept 0.33 V across it at ss_hot. It was not taken, for three reasons. Drawn (without the matching repairs of the design review's L2), it gave -2.5 % at tt and +7.2 % at ss_hot, and its 30 tt samples spread from -4.1 to -0.8 % against the locked 3 %. The longer sources tripled the block to 30,526 um2. And about half of each kick's charge then came from the larger source nodes discharging, which makes the charge depend on how those nodes are wired. sf and fs stayed about 7 points apart, because the PMOS and NMOS switches open at thresholds that skew against each other.
