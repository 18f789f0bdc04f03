* cap_bank: tank resonance at codes 0 and 15, with every block on the tank as a real load

.include $ROOT/ip/bias.sp
.include $ROOT/ip/tunable_resistor.sp
.include $ROOT/ip/combiner.sp
.include $ROOT/ip/output_buffer.sp

.param code=0
.param bit3={floor(code/8)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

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

* trim code through 50 ohm
vcap3 cap3_src 0 {vdd*bit3}
rcap3 cap3_src cap3 50
vcap2 cap2_src 0 {vdd*bit2}
rcap2 cap2_src cap2 50
vcap1 cap1_src 0 {vdd*bit1}
rcap1 cap1_src cap1 50
vcap0 cap0_src 0 {vdd*bit0}
rcap0 cap0_src cap0 50
xdut tank cap3 cap2 cap1 cap0 vss cap_bank

* tunable resistor at its wide setting
vwidth width_src 0 {vdd}
rwidth width_src width 50
xres tank width vss tunable_resistor

* combiner with both kicks idle, code 11
vup up_src 0 {vdd}
rup up_src kick_up_b 50
vdown down_src 0 0
rdown down_src kick_down 50
vamp1 amp1_src 0 {vdd}
ramp1 amp1_src amp1 50
vamp0 amp0_src 0 {vdd}
ramp0 amp0_src amp0 50
xcomb kick_up_b kick_down amp1 amp0 vbn vbp tank vdd vss combiner

* output buffer with its window closed, choke and 50 ohm load
vwindow window_src 0 0
rwindow window_src window 50
xbuf tank window vgbuf drain rfout vdd vss output_buffer
lchoke drain choke_coil 3.4n
rchoke choke_coil vdd 7.30
rload rfout 0 50

* small AC current into the tank through 1 Mohm
vprobe probe_src 0 dc 0 ac 1
rprobe probe_src tank 1meg

.control
set num_threads=1
save v(tank)

* Resonance is where the tank impedance turns real, from inductive below to capacitive above.
alterparam code=0
reset
ac lin 601 3g 6g
let f0 = 0
meas ac f0 when vp(tank)=0 fall=1
set f_low = $&f0
destroy all

alterparam code=15
reset
ac lin 601 3g 6g
let f0 = 0
meas ac f0 when vp(tank)=0 fall=1
set f_high = $&f0
destroy all

let f_code0 = $f_low
let f_code15 = $f_high
if f_code0 > 0 & f_code15 > 0
  let f_code0_ghz = f_code0/1e9
  let f_code15_ghz = f_code15/1e9
  let range_pct = 100*(f_code0 - f_code15)/4.1e9
  echo "f_code0_ghz = $&f_code0_ghz"
  echo "f_code15_ghz = $&f_code15_ghz"
  echo "range_pct = $&range_pct"
else
  echo "resonance not found at code 0 or 15"
end
.endc

.end
