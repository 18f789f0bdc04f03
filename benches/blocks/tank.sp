* Shaping tank with cap_bank and tunable_resistor

* ---- models: stripped when run under sign-off ----
* By hand, run from this folder with the kit's models folder on ngspice's sourcepath
* (setcs sourcepath = ( $sourcepath /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models ) in .spiceinit).
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27
* ---- end of models ----

.include ../../ip/cap_bank.sp
.include ../../ip/tunable_resistor.sp

.param code=8 wide=1 kick=1 amp=0.02
.param bit3={floor(code/8)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* supply and mid rail
vss vss 0 0
vmid vmid 0 {vdd/2}
cmid vmid vss 40p

* coil, Q 12 at 4.1 GHz
lcoil tank coil 2n
rcoil coil vmid 4.29
cend1 tank vss 30f
cend2 vmid vss 30f

* other blocks on the tank
cload tank vss 0.15p
rload tank vmid 15k

* blocks under test
vcap3 cap3 vss {vdd*bit3}
vcap2 cap2 vss {vdd*bit2}
vcap1 cap1 vss {vdd*bit1}
vcap0 cap0 vss {vdd*bit0}
vwidth width vss {vdd*wide}
xbank tank cap3 cap2 cap1 cap0 vss cap_bank
xres tank width vss tunable_resistor

* 1 A for AC, 0.33 pC kick for transient
ikick vss tank dc 0 ac 1 pulse(0 {3m*kick} 0.1n 20p 20p 90p 1u)

* Lone copies driven by voltage sources give each block's own admittance
* without the coil in the way. The resistor copy also takes the 4.1 GHz sine
* at the tank's width setting.
vbankp bankp vss dc {vdd/2} ac 1
xbankp bankp cap3 cap2 cap1 cap0 vss cap_bank
vresp resp vss dc {vdd/2} ac 1 sin({vdd/2} {amp} 4.1g)
xresp resp width vss tunable_resistor

.options method=gear reltol=1e-4

.control
set num_threads=1
let pi2 = 2*pi
let lcoil = 2e-9
let ftarget = 4.1e9
let codes = 16
let f0s = vector(16)
let ctanks = vector(16)
let rbanks = vector(16)

* code sweep at the wide setting
let k = 0
while k < codes
  alterparam code = $&k
  reset
  ac lin 501 3g 5.5g
  meas ac f0 when vp(tank)=0
  let gbank = real(-i(vbankp))
  meas ac gb find gbank at=f0
  let f0s[k] = f0
  let rbanks[k] = 1/gb
  let ctanks[k] = 1/((pi2*f0)^2*lcoil)
  let f0_ghz = f0/1e9
  let rbank_kohm = 1/gb/1e3
  set kk = $&k
  echo "code{$kk}_f0_ghz = $&f0_ghz"
  echo "code{$kk}_rbank_kohm = $&rbank_kohm"
  destroy all
  let k = k + 1
end

* range and step around the middle code 8
let cmid = ctanks[8]
let range_low_pct = (ctanks[0]-cmid)/cmid*100
let range_high_pct = (ctanks[15]-cmid)/cmid*100
let max_step_pct = 0
let rbank_min_kohm = 1e9
let best = 0
let k = 0
while k < codes
  if k < 15
    let step = (ctanks[k+1]-ctanks[k])/cmid*100
    if step > max_step_pct
      let max_step_pct = step
    end
  end
  if rbanks[k]/1e3 < rbank_min_kohm
    let rbank_min_kohm = rbanks[k]/1e3
  end
  if abs(f0s[k]-ftarget) < abs(f0s[best]-ftarget)
    let best = k
  end
  let k = k + 1
end
echo "range_low_pct = $&range_low_pct"
echo "range_high_pct = $&range_high_pct"
echo "max_step_pct = $&max_step_pct"
echo "rbank_min_kohm = $&rbank_min_kohm"
echo "best_code = $&best"
let fbest = f0s[best]
let f0_ghz = fbest/1e9
let rbank_best_kohm = rbanks[best]/1e3
echo "f0_ghz = $&f0_ghz"
echo "rbank_kohm = $&rbank_best_kohm"

* resistor at the best code, wide and off
alterparam code = $&best
alterparam wide = 1
reset
ac lin 1 $&fbest $&fbest
let yres = -i(vresp)
let r_wide_ohm = 1/real(yres)
let c_wide_ff = imag(yres)/(pi2*fbest)*1e15
echo "r_wide_ohm = $&r_wide_ohm"
echo "c_wide_ff = $&c_wide_ff"
destroy all
alterparam wide = 0
reset
ac lin 501 3g 5.5g
meas ac f0n when vp(tank)=0
let yres = -i(vresp)
let gres = real(yres)
let bres = imag(yres)
meas ac goff find gres at=f0n
meas ac boff find bres at=f0n
let r_off_kohm = 1/goff/1e3
let c_off_ff = boff/(pi2*f0n)*1e15
let f0_narrow_ghz = f0n/1e9
echo "r_off_kohm = $&r_off_kohm"
echo "c_off_ff = $&c_off_ff"
echo "f0_narrow_ghz = $&f0_narrow_ghz"
destroy all

* Kicks of both signs at the wide setting, then one at the narrow
* setting. The resistor copy takes a small and then a large sine in the
* same runs, and its conductance comes from the power it dissipates over
* 15 periods once settled.
* Q comes from the swing in one period at 0.4 ns and four periods later.
* The power window 8.0976 ns to 11.7561 ns is 15 periods of 4.1 GHz.
let period = 1/fbest
let t1 = 0.4e-9
let t2 = t1 + 4*period
let t1e = t1 + period
let t2e = t2 + period

alterparam wide = 1
alterparam kick = 1
alterparam amp = 0.02
reset
tran 1p 12n 0 1p
let ptr = (v(resp)-v(vmid))*(-i(vresp))
meas tran psmall avg ptr from=8.0976n to=11.7561n
meas tran vmax max v(tank) from=0 to=3n
meas tran vmin min v(tank) from=0 to=3n
meas tran a1max max v(tank) from=$&t1 to=$&t1e
meas tran a1min min v(tank) from=$&t1 to=$&t1e
meas tran a2max max v(tank) from=$&t2 to=$&t2e
meas tran a2min min v(tank) from=$&t2 to=$&t2e
let vpp = (vmax-vmin)*1e3
let q = 4*pi/ln((a1max-a1min)/(a2max-a2min))
let bw = 3*fbest/q/1e9
let g = 2*psmall/0.02^2
set vpp_up_mv = $&vpp
set q_wide = $&q
set bw_wide_ghz = $&bw
set gsmall = $&g
destroy all

alterparam kick = -1
alterparam amp = 0.35
reset
tran 1p 12n 0 1p
let ptr = (v(resp)-v(vmid))*(-i(vresp))
meas tran plarge avg ptr from=8.0976n to=11.7561n
meas tran vmax max v(tank) from=0 to=3n
meas tran vmin min v(tank) from=0 to=3n
let vpp = (vmax-vmin)*1e3
let spread = (2*plarge/0.35^2 / $gsmall - 1)*100
let asym = ($vpp_up_mv / vpp - 1)*100
set vpp_down_mv = $&vpp
set conductance_spread_pct = $&spread
set vpp_asym_pct = $&asym
destroy all

alterparam wide = 0
alterparam kick = 1
reset
tran 1p 3n 0 1p
meas tran vmax max v(tank) from=0 to=3n
meas tran vmin min v(tank) from=0 to=3n
meas tran a1max max v(tank) from=$&t1 to=$&t1e
meas tran a1min min v(tank) from=$&t1 to=$&t1e
meas tran a2max max v(tank) from=$&t2 to=$&t2e
meas tran a2min min v(tank) from=$&t2 to=$&t2e
let vpp = (vmax-vmin)*1e3
let q = 4*pi/ln((a1max-a1min)/(a2max-a2min))
let bw = 3*fbest/q/1e9
set vpp_narrow_mv = $&vpp
set q_narrow = $&q
set bw_narrow_ghz = $&bw

echo "conductance_spread_pct = $conductance_spread_pct"
echo "q_wide = $q_wide"
echo "q_narrow = $q_narrow"
echo "bw_wide_ghz = $bw_wide_ghz"
echo "bw_narrow_ghz = $bw_narrow_ghz"
echo "vpp_up_mv = $vpp_up_mv"
echo "vpp_down_mv = $vpp_down_mv"
echo "vpp_asym_pct = $vpp_asym_pct"
echo "vpp_narrow_mv = $vpp_narrow_mv"
.endc

.end
