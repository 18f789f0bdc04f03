# Kicks formed in the generator are lost at the slow corners

The first kick-path plan formed each kick, a pulse of about 100 ps, in the impulse generator and sent it through a chain of gates to the combiner's switches. Its first cut made no pulse at ss_hot or ss_cold (doc/kick_path.md).

## Cause

A pulse of about 0.85 of the tank's half period is shorter than one gate delay of this kit at the slow corners. An inverter of 2u/1u driving four of its own (FO4) takes these times between mid-supply crossings (scratch deck, schematic, rising and falling output):

| Corner | FO4 delay (ps) |
|---|---|
| tt | 76, 81 |
| fs | 80, 78 |
| ff_cold | 52, 55 |
| ss_hot | 120, 125 |
| ss_cold | 118, 124 |

Every stage with a fanout above about 1.5 shaves such a pulse at ss, and the chain from the formers to the switch gates had about eight. Retapering it did not save it. With a taper of two to three per stage, the generator's nand2 former reached only 0.15 V at ss_hot on a 100 ps window and the inverter after it only 0.65 V (scratch runs, schematic). Forming the pulse at the generator's last gate instead left the combiner's own input inverter and nand2 to carry it, and the pull kick then reached 0.38 V at tt and nothing at ss_hot.

## Fix

Kicks are no longer carried as pulses. The generator sends the start and end of each kick as separate edges, which a slow chain only delays, and each combiner unit forms its kick in the gate that drives its switch. doc/kick_path.md gives that plan, its review (design review rows E1 to E8) and how far its cut got. It is not in the product yet.
