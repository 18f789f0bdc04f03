# Push kick lost in the combiner's drawn wiring

The combiner passes each kick to a unit through two gates, so the unit fires only when its code enables it. The push side uses a NOR2 (two PMOS in series) and an inverter, and the pull side a NAND2 and an inverter. The NOR output rises through the series PMOS, which makes it the slowest node of the block and the one most hurt by wiring.

## First drawing

An earlier drawing took every net that spans more than one routing channel to a Metal4 spine at the left edge of the block. The NOR output of each unit then carried about 100 fF of wire, and the extracted block gave no push charge at all. With spines placed next to their own devices the NOR output still carried 27 fF and the push switch gate 37 fF, and the extracted block gave 0.060 pC of push charge against 0.225 pC of pull charge at tt (block bench "kicks", code 11). That drawing re-sized the gating to an inverter and a NAND2 on the push side, which balanced the block bench at tt but cut the code-11 pulse of the whole transmitter at ss_hot from about 310 mV to 122 to 166 mV even on the schematic. It was set aside.

## Second drawing

The second drawing keeps the schematic's gating and sizes. It passes each kick up through one channel per stage, which keeps every gate node of the chains inside its own unit's column and its own channel (see the note on the combiner's wiring loads for the floor plan). Extraction (`signoff extract signoff/combiner.toml`) gave the wiring capacitance below, for unit 3, before the routing change for the chains' coupling.

| Net | Wiring |
|---|---|
| NOR output (up3_m) | 7.4 fF |
| NOR series node (up3_s) | 2.9 fF |
| push switch gate (up_b3) | 9.9 fF |
| NAND output (down3_m) | 6.8 fF |
| pull switch gate (down3) | 4.7 fF |
| kick_up_b, all units | 13.6 fF |
| kick_down, all units | 14.1 fF |
| tank | 20.5 fF |

The push kick now survives the wiring in the whole transmitter. The coupling between the push and pull chains then moved the polarity lag at ss_hot, which the present routing mends (see the note on the combiner's wiring loads, which also gives the present wiring).
