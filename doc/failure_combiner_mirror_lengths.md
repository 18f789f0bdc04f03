# Combiner sources that mirror devices of another length

Each combiner unit pushes with a PMOS source (30u/0.5u) biased from vbp and pulls with an NMOS source (17.85u/0.5u) biased from vbn. The diodes that make vbp and vbn are 2 um long (xbpd) and 10 um long (xbnd), for matching of the bias itself. A source of 0.5 um copies a 2 or 10 um diode with a ratio that depends on the threshold's roll-off with length and on channel-length modulation, and both move with the process, the temperature and the supply. The pull source's width was trimmed on the extracted block at tt, so tt matched and the other corners did not.

On the impulse generator's own kicks (combiner configuration, bench generator_kicks, extracted combiner, generator and on/off control as schematics) the two sides parted like this:

| Corner | Push (pC) | Pull (pC) | Push against pull | vmid shift in a settled stream |
|---|---|---|---|---|
| tt | 0.281 | 0.277 | +1.4 % | +2.4 mV |
| ss_hot | 0.198 | 0.284 | -35.8 % | -56.7 mV |
| ff_cold | 0.308 | 0.254 | +19.1 % | +28.3 mV |
| sf | 0.267 | 0.250 | +6.8 % | +10.4 mV |
| fs | 0.283 | 0.302 | -6.3 % | -10.9 mV |

At ss_hot the PMOS source also runs at about 0.4 V of overdrive (vbp at 0.185 V on a 1.08 V supply), which leaves its switch little headroom above a tank held at 0.54 V. The review of the drawn core found the same pattern with ideal equal bench kicks (push against pull -65 % at ss_hot, +20 % at ff_cold on the combiner bench), so it lies in the sources and not in the generator.

The mend is to give each source and its diode one channel length, with the PMOS source widened at the same current for headroom, so that push and pull track each other by construction rather than by a trim at one corner. It is not built yet, and the two rows stay pending until it is.
