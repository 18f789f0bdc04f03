# vmid decoupling cut below the tank's return path

To make vmid settle within a few slots, the divider was made stiffer (6 kohm each side) and its capacitor cut from 40 pF to 10 pF. At ss_hot the peak-to-peak of a code-11 pulse fell from 281 to 258 mV and the polarities moved 6 % apart (scratch probe runs of the whole transmitter, schematic, code 0, width at vdd). The ringing current of the tank, about 6 mA at 4.1 GHz, returns through the coil's cold end into vmid, so the vmid capacitor is part of the tank. 10 pF is 3.9 ohm at 4.1 GHz, about as much as the coil's own 4.29 ohm of loss, where 40 pF is 1 ohm. The capacitor is back at 40 pF. The divider was then set to 50 uA (12 kohm each way) to save energy, so a stream settles vmid in about 240 ns, about 45 mV low at ss_hot.

The same probe runs showed the rest of the loss. The smaller starve devices of the history-free kick delay had also shortened the kick delay by 300 ps, so the kick arrived while the buffer's window was still opening, and they had moved the kick spacing 20 ps shorter. The kick delay ramps now carry 7 and 11 fF, and the spacing ramp 110 uA instead of 120 uA, which brings both back (code-11 pulses of 294 and 288 mV at ss_hot and 436 and 440 mV at tt in the same probe runs).
