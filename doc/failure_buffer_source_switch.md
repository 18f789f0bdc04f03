# Window switch in the buffer's source

The first buffer switched its source to vss through the window NMOS. Between pulses the source floated up to about Vg - Vt (0.35 to 0.73 V). When the window opened, the source fell and pulled the AC-coupled gate down by 30 to 80 mV through Cgs. The gate recovers through 110 kohm over about 60 ns, so the step depended on how long the buffer had been off, and the first pulse of a burst differed from the rest. The switch's 23 ohm in the source, on top of 16 ohm of degeneration, also held the effective transconductance near 10 mS, so the gain from tank to rfout was only 0.46 at tt and 0.39 at ss_hot.

Without a cascode, Cgd fed the drain voltage back into the tank through a load that is inductive below the output network's resonance. An AC run at tt showed -4 to -6 kohm at 3.0 to 3.4 GHz across the tank, which raised the loaded Q and held the wide bandwidth at 1.22 to 1.27 GHz with width at vdd.

The window now drives the gate of a cascode, and the amplifier's source sits on 7 ohm of degeneration to vss. The amplifier's drain stays at a fixed potential, so the gate step is the same in every slot, and the tank sees at least 6.3 kohm in band. The output network was re-sized to show the drain about 150 ohm (3.4 nH choke, 0.40 pF series MIM, 2.6 nH shunt coil). The cascode is 128 um wide because a 64 um one left the amplifier only 90 mV above saturation at ss_hot. The gain from tank to rfout rose to 0.84 at tt and 0.70 at ss_hot (pair decks, schematic, earlier kick path).
