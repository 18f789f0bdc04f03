* Combiner push and pull charge on the impulse generator's own kicks, code 11, and the vmid shift

.include $ROOT/ip/bias.sp
.include $ROOT/ip/impulse_generator.sp
.include $ROOT/ip/onoff_control.sp

* supplies and reference
vdd vdd 0 {vdd}
vss vss 0 0
iiref 0 iref_src dc 10u
riref iref_src iref 50
ivmid vss vmid dc 0
xbias iref vsn vsp vbn vbp vgbuf vmid vdd vss bias

* clock and data through 50 ohm, 50 ps edges; the stream's steady slots at 12 and 22 ns carry 1 and 0
vclk clk_src 0 pulse(0 {vdd} 1.975n 50p 50p 4.95n 10n 3)
rclk clk_src clk 50
.include $ROOT/benches/stimuli/stream.sp
rdata data_stream data 50

xgen clk data run vsp kick_up_b kick_down fire vdd vss impulse_generator
xwin clk fire vsp run window vdd vss onoff_control
cw_kick_up kick_up_b vss 10f
cw_kick_down kick_down vss 10f
cw_window window vss 30f
.nodeset v(xgen.master)=0 v(xgen.master_b)={vdd} v(xgen.slave)={vdd} v(xgen.q)=0
.nodeset v(xwin.run)=0 v(xwin.hold_b)={vdd}

* Tank node held at vdd/2 through 1 ohm. Push current enters vtank at its positive terminal.
vtank tank_src 0 {vdd/2}
rtank tank_src tank 1

* code 11
vamp1 amp1 0 {vdd}
vamp0 amp0 0 {vdd}

xdut kick_up_b kick_down amp1 amp0 vbn vbp tank vdd vss combiner

.control
set num_threads=1

* vmid's resistance to DC, from two operating points 1 uA apart
save v(vmid)
op
let vmid_0 = v(vmid)
set vmid_base = "$&vmid_0"
alter ivmid dc = 1u
op
let vmid_r = (v(vmid) - $vmid_base)/1e-6
set vmid_ohm = "$&vmid_r"
alter ivmid dc = 0

save i(vtank)
tran 2p 27n 0 20p

* Push and pull overlap at some corners, so each charge is the integral of one sign of the tank
* current over the slot. The match is then the net charge over the sum of both, which overlap
* can only make larger.
let push_current = (i(vtank) + abs(i(vtank)))/2
let pull_current = (abs(i(vtank)) - i(vtank))/2
meas tran push_1 integ push_current from=12n to=17n
meas tran pull_1 integ pull_current from=12n to=17n
meas tran push_0 integ push_current from=22n to=27n
meas tran pull_0 integ pull_current from=22n to=27n
let push_pc = (push_1 + push_0)/2*1e12
let pull_pc = (pull_1 + pull_0)/2*1e12
let net_pc = push_pc - pull_pc
let vmid_r = $vmid_ohm

if push_pc > 0.01 & pull_pc > 0.01
  let push_pull_pct = 200*net_pc/(push_pc + pull_pc)
  * net charge of each pulse into vmid at 100 Mpulse/s
  let vmid_shift_mv = net_pc*1e-12*1e8*vmid_r*1e3
  echo "push_pc = $&push_pc"
  echo "pull_pc = $&pull_pc"
  echo "push_pull_pct = $&push_pull_pct"
  echo "vmid_ohm = $&vmid_r"
  echo "vmid_shift_mv = $&vmid_shift_mv"
else
  echo "kick charge missing"
end
.endc

.end
