* hogpulse top level: blocks, lumped coils and estimated wire loads
.subckt hogpulse clk data iref amp1 amp0 cap3 cap2 cap1 cap0 width rfout vdd vss
xcore clk data iref amp1 amp0 cap3 cap2 cap1 cap0 width rfout vdd vdd vdd vdd vdd vss hogpulse_core
.ends hogpulse

* The core brings each block's supply out on its own pin, so a testbench can measure each block's share.
.subckt hogpulse_core clk data iref amp1 amp0 cap3 cap2 cap1 cap0 width rfout vdd_bias vdd_gen vdd_win vdd_comb vdd_buf vss

* blocks
xbias iref vsn vsp vbn vbp vgbuf vmid vdd_bias vss bias
xgen clk data run vsp kick_up_b kick_down fire vdd_gen vss impulse_generator
xwin clk fire vsp run window vdd_win vss onoff_control
xcomb kick_up_b kick_down amp1 amp0 vbn vbp tank vdd_comb vss combiner
xbank tank cap3 cap2 cap1 cap0 vss cap_bank
xres tank width vss tunable_resistor
xbuf tank window vgbuf drain rfout vdd_buf vss output_buffer

* tank coil, 2.0 nH, Q 12 at 4.1 GHz
ltank tank tank_coil 2.0n
rtank tank_coil vmid 4.29
ctank_hot tank vss 30f
ctank_cold vmid vss 30f

* The end capacitances of the output coils scale with their inductance from the tank coil's 30 fF.

* choke, 3.4 nH, Q 12 at 4.1 GHz
lchoke drain choke_coil 3.4n
rchoke choke_coil vdd_buf 7.30
cchoke_hot drain vss 50f
cchoke_cold vdd_buf vss 50f

* shunt coil at rfout, 2.6 nH, Q 12 at 4.1 GHz
lshunt rfout shunt_coil 2.6n
rshunt shunt_coil vss 5.58
cshunt_hot rfout vss 40f

* top-level wires between the blocks, estimated
* The top level is not drawn. The drawn blocks' own wiring comes from their extracted netlists.
cw_tank tank vss 20f
cw_drain drain vss 15f
cw_kick_up kick_up_b vss 10f
cw_kick_down kick_down vss 10f
cw_window window vss 30f
.ends hogpulse_core
