# Tunable resistor sized from the tank alone

The tunable resistor was first sized for a loaded Q of 7.5 at tt on the tank testbench, which estimates the bandwidth as 3 f0 / Q of the tank voltage and predicted 1.63 GHz. The whole transmitter gave only 1.23 to 1.45 GHz at rfout with width pinned at vdd (pulse bench, all five corners, schematic). The output high-pass holds the lower -10 dB edge near 3.2 GHz, and the buffer's switch-on transient about 1 ns before each pulse adds a ripple of 1 to 2 dB with a 1 GHz period to the spectrum.

The device was re-sized on the pulse bench to w=6.4u (loaded Q about 4.7 at width = vdd at tt), so width trims down to 1.6 GHz at every corner but fs. The coupling capacitor went from 0.49 to 1.0 pF, so the tank capacitance moves less as width is trimmed after the capacitor code is chosen. The tank testbench is now used only for Q, linearity and trim range.
