# Trim range lost to the drawn switches

The first clean layout kept the schematic's sizes (36 fF units, 140 fF fixed capacitor) and missed the trim range row on the extracted netlist: 10.50 % at tt, 10.97 % at ss_hot and 9.84 % at ff_cold against at least 12 % (`signoff run signoff/cap_bank.toml`). The schematic gave 13.1 to 14.5 %.

Magic put about 15 fF from each unit's drain to vss, most of it from the switch's own Metal1 fingers, where eleven drain strips face twelve source strips 0.35 um apart over the whole 110 um of width. That capacitance sits in series with the unit capacitor when the switch is off, so the step per unit fell from 14.7 to 12.5 fF. Another 40 fF of wiring on the tank moved the whole band down, with code 0 at 4.12 GHz instead of 4.35 GHz at tt.

The unit capacitor grew to 4u x 6.5u (40 fF), which brings the step back, and the fixed capacitor shrank to 4.7u x 4.7u (34 fF), which takes up the tank wiring. It later shrank again, to 2.95u x 2.95u (13.5 fF), when the drawn combiner brought 20.5 fF of tank wiring of its own. The extracted bank alone now has 452 fF at code 0 and 678 fF at code 15 at 4.1 GHz, against 449 and 670 fF for the earlier schematic, and the row passes at 13.19 % or more. The schematic on its own now reads high in frequency and range, so the transmitter must simulate this block from its layout.
