# Fixed charge per kick

At tt the signed asymmetry was -0.8, -8.5 and -18.5 % at codes 11, 10 and 01 (mismatch bench, nominal sample). It grew as the code fell, so it came from a charge that did not scale with the number of enabled units. All four units' switches toggled on every kick whatever the code, so their gate edges coupled into the tank, and the floating internal nodes of the unused units shared their charge with it.

Each unit now gates its own switches (a nor2 for the push side, a nand2 for the pull side), so an unused unit stays quiet. Every pulse also uses both sides, half a tank period apart: data 1 sends the pull kick first and the push kick second, data 0 the reverse. The PMOS and NMOS units then make both polarities, and their mismatch largely cancels. After the change the nominal asymmetry at tt was -3.9, -3.1 and -2.4 % at codes 11, 10 and 01, and fs moved from about -48 % to -2.5 % (mismatch and pulse benches, schematic, first cut of the change with the earlier buffer and resistor).
