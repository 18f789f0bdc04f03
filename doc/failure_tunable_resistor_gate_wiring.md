# Gate wiring of the tunable resistor unbalanced the split

The gate of the resistor device rides on part of the node swing through the split capacitors xcgn (43 fF, to the node) and xcgs (10 fF, to vss). xcgs is small because the device's own gate capacitance already sits on the vss side, and the pair was set for the smallest second harmonic at tt. Any wiring capacitance from the gate to vss adds to xcgs.

In the first drawn cut the gate ran on Metal1 from the poly strap across the block to the feed resistor, and on a 0.7 um Metal1 riser up to the split capacitors. Extraction (`signoff extract signoff/tunable_resistor.toml`) gave 6.0 fF from gate to vss. We drove a lone copy with a 0.3 V sine at 4.1 GHz at width = vdd (tt) and took the harmonics of its current with ngspice's `fourier`. The second harmonic rose from 0.10% on the schematic to 0.18% on the extracted block.

We moved the feed resistor next to the device, which halves the Metal1 run, and took the riser up on Metal5. Gate to vss is now 4.6 fF. The riser first sat 0.15 um from the bottom plate of xcgn and made a Metal5 notch (M5.b), so it was moved out to 0.3 um. The sizes in the schematic are unchanged.

The block testbench now prints the same figure as h2_pct. The table gives it from `signoff sim signoff/tunable_resistor.toml resistor --schematic` and from `signoff run signoff/tunable_resistor.toml` on the extracted block.

| Second harmonic, 0.3 V sine, width = vdd | tt | ss_hot | ff_cold |
|----|----|----|----|
| Schematic | 0.10% | 0.57% | 0.22% |
| Extracted block | 0.12% | 0.28% | 0.32% |
