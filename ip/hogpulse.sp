* hogpulse top level: blocks, lumped coils and estimated wire loads
.subckt hogpulse clk data iref amp1 amp0 cap3 cap2 cap1 cap0 width rfout vdd vss

* blocks
xbias iref vsn vsp vbn vbp vgbuf vmid vdd vss bias
xgen clk data run vsp kick_up_b kick_down fire vdd vss impulse_generator
xwin clk fire vsp run window vdd vss onoff_control
xcomb kick_up_b kick_down amp1 amp0 vbn vbp tank vdd vss combiner
xbank tank cap3 cap2 cap1 cap0 vss cap_bank
xres tank width vss tunable_resistor
xbuf tank window vgbuf drain rfout vdd vss output_buffer

* tank coil, 2.0 nH, Q 12 at 4.1 GHz
ltank tank tank_coil 2.0n
rtank tank_coil vmid 4.29
ctank_hot tank vss 30f
ctank_cold vmid vss 30f

* The end capacitances of the output coils scale with their inductance from the tank coil's 30 fF.

* choke, 3.4 nH, Q 12 at 4.1 GHz
lchoke drain choke_coil 3.4n
rchoke choke_coil vdd 7.30
cchoke_hot drain vss 50f
cchoke_cold vdd vss 50f

* shunt coil at rfout, 2.6 nH, Q 12 at 4.1 GHz
lshunt rfout shunt_coil 2.6n
rshunt shunt_coil vss 5.58
cshunt_hot rfout vss 40f

* wire loads, estimated
* The tank's own wiring is in the extracted bank and resistor.
cw_drain drain vss 15f
cw_kick_up kick_up_b vss 10f
cw_kick_down kick_down vss 10f
cw_window window vss 30f
.ends hogpulse
