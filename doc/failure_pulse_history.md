# Pulse delay that followed the pulse history

In the first circuit the kick delay depended on the time since the last pulse. In a 100 Mpulse/s stream at tt the data-1 kick came 50 ps earlier than after the operating point, and a pulse after 200 ns of idle was 45 ps late against the stream (block probes of the whole transmitter, schematic, tmax 10 ps). The benches measured the first two pulses after the operating point, so their data-1 and data-0 pulses sat at different points of this settling and showed a false lag between the polarities.

Two things stored the history. The starved stages of the kick delay and the close delay switch their sources. Every pulse pulled about 12 mV out of the shared, 2 pF decoupled vsn while the window was open and gave it back when the window closed, and vsn settled back with a time constant of about 20 ns, so a stream held it 6 mV high. Second, with its switch off each tail floated up through its starve device towards the gate voltage less a threshold and was still moving after hundreds of ns. The tails sat 0.1 V apart after 4.5 ns and after 200 ns of idle, so the charge that the next pulse drew from the gate line depended on the idle time.

The starved stages now take their gate voltage from a local diode in each block (20 uA in the impulse generator, 10 uA in the on/off control, each with about 100 fF), which settles within a nanosecond, and vsn feeds only the bias mirrors. The starve devices were cut from 6 and 2 um2 of gate to 0.75 and 0.5 um2, because their matching does not matter (they set the absolute delay, which both polarities share). A small PMOS drives each tail to vdd between pulses, so it starts every pulse from the same voltage. After the change the first pulse after 200 ns of idle landed within 0.2 ps (tt), 1.6 ps (ss_hot) and 0.1 ps (ff_cold) of a steady pulse, with peak-to-peak within 0.9 %, in the same probe runs at tt's trims. At each corner's own trims, in the pulse bench of the last whole CI run (README), it is 0.1 ps or less at four corners but 3.2 ps at ss_hot, over the 3 ps of our own row, so the starve bias still settles too slowly there.

The tank coil returns each pulse's net charge into vmid. Push and pull charge differ by 12 % at tt and 20 % at ss_hot, so a stream pulled vmid down by about 1 mV per pulse at tt and 2 mV at ss_hot, towards a level more than 100 mV below vdd/2 after a few microseconds, which the benches never reached. The vmid divider now draws 50 uA (6 kohm each way, 40 pF kept) instead of 10 uA, so a stream moves vmid by tens of mV instead of a few hundred and settles within a few hundred ns (doc/failure_vmid_return.md).

## The last few picoseconds at ss_hot

After these repairs a pulse after 200 ns of idle still came 3.2 ps late against a steady one at ss_hot, and within 0.2 ps at the other corners (CI run of 37c1cf2). Holding vmid with an ideal source, or vsn, vsp, vbn, vbp and vgbuf with 1 nF each, left the delay between 3.1 and 3.4 ps (history probes at ss_hot, code 0, scratch decks, not committed). The node voltages just before the clock edge pointed at the impulse generator's own starve line. When the window closes, the kick-delay tails are pulled back to vdd, which kicks the line up by about 35 mV. It then settles with a time constant of about 1 ns, but at ss_hot the window closed only 2.7 ns before the next edge, so a steady pulse started 1.6 mV faster than one after idle.

The window now closes about 0.4 ns earlier (a 5.4 fF last close stage), and the starve diode runs at 40 uA in two fingers instead of 20 uA in one. In the probes the delay fell to 1.9 ps with the earlier close alone and to 0.1 ps with both. The earlier close still leaves 3.3 ns from the kick to the close at ff_cold, against the plan's 3.0 ns.
