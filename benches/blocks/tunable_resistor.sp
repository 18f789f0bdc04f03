* tunable_resistor: parallel resistance across the tank at 4.1 GHz, width at vdd and at 0 V

.param wide=1

vss vss 0 0

* mid rail, carrying the small signal
vmid vmid vss dc {vdd/2} ac 1

* tank coil, 2.0 nH, Q 12 at 4.1 GHz
ltank tank coil 2.0n
rtank coil vmid 4.29
ctank_hot tank vss 30f
ctank_cold vmid vss 30f

* width through 50 ohm
vwidth width_source vss {vdd*wide}
rwidth width_source width 50

xres tank width vss tunable_resistor

* second copy for the harmonic check, 0.3 V at 4.1 GHz through 5 ohm
vsine sine vss dc {vdd/2} sin({vdd/2} 0.3 4.1g)
rsine sine drive 5
xlinear drive width vss tunable_resistor

.control
set num_threads=1

* The block's current is the coil current less the hot end capacitor's.
alterparam wide=1
reset
ac lin 1 4.1g 4.1g
let omega = 2*pi*frequency
let yblock = (-ltank#branch - j(omega*30e-15)*v(tank))/v(tank)
let r_wide = 1/real(yblock)
set r_wide_ohm = $&r_wide
destroy all

alterparam wide=0
reset
ac lin 1 4.1g 4.1g
let omega = 2*pi*frequency
let yblock = (-ltank#branch - j(omega*30e-15)*v(tank))/v(tank)
let r_off = 1/real(yblock)
set r_off_ohm = $&r_off
destroy all

* Second harmonic of the copy's current at width = vdd, over 16 periods
* once the start-up has passed.
alterparam wide=1
reset
tran 0.5p 6n 0 0.5p
let current = (v(sine)-v(drive))/5
let phase = 2*pi*4.1e9*time
let c1 = current*cos(phase)
let s1 = current*sin(phase)
let c2 = current*cos(2*phase)
let s2 = current*sin(2*phase)
meas tran a1 integ c1 from=2n to=5.90244n
meas tran b1 integ s1 from=2n to=5.90244n
meas tran a2 integ c2 from=2n to=5.90244n
meas tran b2 integ s2 from=2n to=5.90244n
let h2 = 100*sqrt(a2^2+b2^2)/sqrt(a1^2+b1^2)
set h2_pct = $&h2
destroy all

let r_wide = $r_wide_ohm
let r_off = $r_off_ohm
if r_wide > 0 & r_off > 0
  let r_off_kohm = r_off/1e3
  let ratio = r_off/r_wide
  echo "r_wide_ohm = $&r_wide"
  echo "r_off_kohm = $&r_off_kohm"
  echo "ratio = $&ratio"
end
echo "h2_pct = $h2_pct"
.endc

.end
