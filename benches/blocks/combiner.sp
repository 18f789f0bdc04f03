* Combiner push and pull kick charge at code 11

.include $ROOT/ip/bias.sp

* supplies and reference
vdd vdd 0 {vdd}
vss vss 0 0
iiref 0 iref_src dc 10u
riref iref_src iref 50
xbias iref vsn vsp vbn vbp vgbuf vmid vdd vss bias

* Tank node held at vdd/2 through 1 ohm, so each kick's charge is the
* integral of the current in vtank.
vtank tank_src 0 {vdd/2}
rtank tank_src tank 1

* kicks through 50 ohm, push at 1 ns and pull at 2 ns, 120 ps wide
vup up_src 0 pulse({vdd} 0 1n 50p 50p 70p 10n)
rup up_src kick_up_b 50
vdown down_src 0 pulse(0 {vdd} 2n 50p 50p 70p 10n)
rdown down_src kick_down 50

* code 11
vamp1 amp1 0 {vdd}
vamp0 amp0 0 {vdd}

xdut kick_up_b kick_down amp1 amp0 vbn vbp tank vdd vss combiner

.control
set num_threads=1
save i(vtank)
tran 1p 3n 0 2p

* Push current enters vtank at its positive terminal, so push charge is
* i(vtank) and pull charge is -i(vtank).
let push = 0
let pull = 0
meas tran push integ i(vtank) from=0.8n to=1.8n
meas tran pull integ i(vtank) from=1.8n to=2.8n
let push_pc = push*1e12
let pull_pc = -pull*1e12
if push_pc > 0 & pull_pc > 0
  let push_pull_pct = 200*(push_pc - pull_pc)/(push_pc + pull_pc)
  echo "push_pc = $&push_pc"
  echo "pull_pc = $&pull_pc"
  echo "push_pull_pct = $&push_pull_pct"
else
  echo "kick charge missing or of the wrong sign"
end
.endc

.end
