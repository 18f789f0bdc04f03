# Push kick lost in the combiner's drawn wiring

A first drawing of the combiner was made and then set aside, so the combiner is still simulated as its schematic and its configuration has no layout yet. This note keeps what that drawing showed.

The combiner passes each kick to a unit through two gates, so the unit fires only when its code enables it. In the first cut the push side used a NOR2 (two 6 um PMOS in series) and an inverter, and the pull side a NAND2 and an inverter. On the schematic both kicks gave 0.268 pC at tt (block bench "kicks", code 11, tank held at vdd/2).

The first drawn block took every net that spans more than one routing channel to a Metal4 spine at the left edge of the block. The NOR output of each unit then carried about 100 fF of wire, and the extracted block gave no push charge at all. With spines placed next to their own devices the NOR output still carried 27 fF and the push switch gate 37 fF. The series PMOS pulled the NOR output only to 0.90 V within the 120 ps kick, so the extracted block gave 0.060 pC of push charge against 0.225 pC of pull charge at tt.

The spines of internal nets now sit beside their devices, and only the ports use the field at the left edge. The push chain is now an inverter followed by a NAND2. It has the same gate types as the pull chain in the other order, so its slow edge no longer goes through a series PMOS. Both chains were sized on the extracted block for equal charge at tt:

| Chain | First gate | Second gate |
|---|---|---|
| push | inverter, PMOS 10 um, NMOS 4 um | NAND2, NMOS 18 um in series, PMOS 12 um |
| pull | NAND2, NMOS 8 um in series, PMOS 4 um | inverter, PMOS 14 um, NMOS 5 um |

The extracted block now gives 0.332 pC for both kicks at tt (push_pull_pct -0.15 %), close to the 0.33 pC per pulse that the plan asks at code 11. The spread of push_pull_pct over 30 mismatch samples of the combiner's own devices is 0.63 % sigma on the extracted block, with the bias devices left out of the draw. Note that each unit now loads kick_up_b with 14 um of gate and kick_down with 12 um, about twice the first cut, so the impulse generator's output drivers see about 56 um and 48 um of gate in all. The push side is sensitive to how hard kick_up_b is driven. With the kicks fed through 600 ohm (push) and 300 ohm (pull) instead of 50 ohm, the extracted block gave 0.037 pC of push charge against 0.334 pC of pull charge at tt, while the schematic still gave 0.255 pC.

In the whole transmitter the re-sized gating did not hold up. With the first cut's kick drivers the extracted block gave 208 and 197 mV at code 11 at tt (mismatch bench), and even on the schematic the re-sized chains cut the code-11 pulse at ss_hot from about 310 mV to 122 to 166 mV (scratch probe runs, with the generator's push driver as it is and widened to 12 and 10 um). The re-sized gating and its drawing were therefore not taken into the product. The next drawing has to keep the gate nodes short, or move the unit gating next to the generator's drivers, and must be judged in the whole transmitter at ss_hot before it replaces the schematic.
