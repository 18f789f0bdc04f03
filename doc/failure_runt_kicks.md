# Runt kicks

The first run of the mismatch bench over 30 samples at tt gave a worst-code asymmetry from -96 % to +4 %, and the pulse bench lost the data-1 pulse at code 01 at ss_hot (asymmetry -101 %). A deck with the kick nodes saved (mismatch sample 2, tt) showed the cause: kick_down peaked at only 0.8 V and kick_up_b fell only to 0.15 V. Both kicks were runt pulses, because the three-high nor3 and nand3 stacks and their drivers could not reach full swing within the 110 ps kick. The charge each side delivered then followed the gate thresholds of the switches and drivers, so it moved with every threshold draw and every corner, and no amount of matching in the combiner units could help.

Each kick now has its own ramp and is formed by one nand3 per side and kick, with tapered drivers, so every switch gate swings rail to rail at every corner (block deck of the generator, combiner and bias with the tank held at vdd/2, all five corners). The same change made every pulse use both sides, as the next note on fixed charge describes.
