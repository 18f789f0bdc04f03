# Bent rhigh feeds of the tunable resistor read long in LVS

The DC hold (xrh, 100 um) and the gate feed (xrg, 40 um) are folded so that they stand beside the coupling capacitor rather than past it. The rhigh PCell takes `l` as the length of one segment and `b` as the number of bends. The first drawing used four segments of 25 um and two of 20 um, and LVS (`signoff run signoff/tunable_resistor.toml --only drc,lvs`) read 103.54 um and 41.18 um against the schematic's 100 um and 40 um. That is outside the 1% size match.

The extraction counts 1.18 um for each bend. The segments are now 24.12 um (b=3) and 19.41 um (b=1), which LVS reads as 100.02 um and 40.0 um, so the schematic keeps its sizes.

Note that the kit's rhigh model counts only 0.68 um for a bend. The extracted netlist therefore simulates xrh with 98.5 um and xrg with 39.5 um, about 1.5% less resistance than the schematic. Both are DC paths far above the RF impedances around them, so this does not show in the block's figures.
