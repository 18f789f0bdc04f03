# Narrow band over its limit at ss_hot

Two changes made to re-centre the bank and to save energy widened the narrow-setting band at ss_hot. The tank coil went from 2.0 to 1.9 nH with the tank's estimated wire load dropped, and the buffer's replica current from 21 to 17 uA (about 2.2 mA instead of 2.7 mA in the buffer). In the next whole run the pulse bench measured 1.364 GHz at ss_hot against the 1.3 GHz limit (code 0, width 0 V, steady pulses, extracted bank and resistor, schematic elsewhere).

The data-0 pulse is the wider one. Single runs at ss_hot, code 0 and width 0 V (scratch decks of the whole transmitter, first two pulses) gave 1.32 and 1.44 GHz for the data-1 and data-0 pulse with both changes, 1.26 and 1.31 GHz with the coil alone restored, and 1.21 and 1.27 GHz with the buffer current restored as well. The part of each pulse that both polarities share, mostly the buffer's switching transient through the output network, adds to one polarity's spectrum below the band and takes from the other's. A smaller coil and a weaker buffer both make the ringing smaller beside that transient.

Both changes are undone. The coil is 2.0 nH with its 20 fF wire load, and the replica carries 21 uA again. The energy saving came later from a shorter window instead. The buffer now switches off about 3 ns after the kick, and the energy at tt fell from 22.8 to 19.7 pJ (see the design review's energy row). The polarity_sum row (the common part 15 to 18 dB under the pulse) points at the same transient.
