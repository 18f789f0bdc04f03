* Tank asymmetry on two equal kicks from the bench, pull first at 2 ns and push first at 12 ns

* the corner's trims, written by run_deck.py
.param amp1=1 amp0=1
.include trims.sp

* supplies, reference and bias
vdd vdd 0 {vdd}
vss vss 0 0
iiref 0 iref_src dc 10u
riref iref_src iref 50
xbias iref vsn vsp vbn vbp vgbuf vmid vdd vss bias

* tank coil, 2.0 nH, Q 12 at 4.1 GHz, and the tank wire load
ltank tank tank_coil 2.0n
rtank tank_coil vmid 4.29
ctank_hot tank vss 30f
ctank_cold vmid vss 30f
cw_tank tank vss 20f

* bank and resistor at the corner's trims
vcap3 cap3_src 0 {vdd*cap3}
rcap3 cap3_src cap3 50
vcap2 cap2_src 0 {vdd*cap2}
rcap2 cap2_src cap2 50
vcap1 cap1_src 0 {vdd*cap1}
rcap1 cap1_src cap1 50
vcap0 cap0_src 0 {vdd*cap0}
rcap0 cap0_src cap0 50
xbank tank cap3 cap2 cap1 cap0 vss cap_bank
vwidth width_src 0 {width}
rwidth width_src width_pin 50
xres tank width_pin vss tunable_resistor

* Equal kicks through 50 ohm and the generator's wire loads: 50 ps edges, 50 ps flat, 122 ps apart.
* Each source makes its kick at 2 ns or 12.122 ns and the other at 2.122 ns or 12 ns.
vup up_src 0 pwl(0 {vdd} 2.097n {vdd} 2.147n 0 2.197n 0 2.247n {vdd} 11.975n {vdd} 12.025n 0 12.075n 0 12.125n {vdd})
rup up_src kick_up_b 50
vdown down_src 0 pwl(0 0 1.975n 0 2.025n {vdd} 2.075n {vdd} 2.125n 0 12.097n 0 12.147n {vdd} 12.197n {vdd} 12.247n 0)
rdown down_src kick_down 50
cw_kick_up kick_up_b vss 10f
cw_kick_down kick_down vss 10f
vamp1 amp1 0 {vdd*amp1}
vamp0 amp0 0 {vdd*amp0}
xcomb kick_up_b kick_down amp1 amp0 vbn vbp tank vdd vss combiner

* output buffer with its window closed, choke and 50 ohm load
vwindow window_src 0 0
rwindow window_src window 50
xbuf tank window vgbuf drain rfout vdd vss output_buffer
lchoke drain choke_coil 3.4n
rchoke choke_coil vdd 7.30
rload rfout 0 50

.control
set num_threads=1
save v(tank) v(vmid)
tran 2p 20n 0 20p
write kick_pair_11.raw
alterparam amp0=0
reset
save v(tank) v(vmid)
tran 2p 20n 0 20p
write kick_pair_10.raw
alterparam amp1=0
alterparam amp0=1
reset
save v(tank) v(vmid)
tran 2p 20n 0 20p
write kick_pair_01.raw
.endc

.end
