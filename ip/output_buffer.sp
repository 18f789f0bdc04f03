* hogpulse output buffer: windowed, degenerated common source
.subckt output_buffer tank window vgbuf drain rfout vdd vss

* gate coupling and bias
xcin tank gate cap_cmim w=18u l=18u $ 0.49 pF: 0.88 of the tank swing reaches the gate
xrbias vgbuf gate vss rhigh w=0.5u l=40u $ about 110 kohm, far above the tank's 4 kohm budget

* gain device
xamp drain gate source vss sg13_lv_nmos w=48u l=0.13u ng=8 $ about 30 mS at 2.4 mA
xrdeg source switched vss rppd w=20u l=1u $ about 16 ohm: gm Rs near 0.5 tames the square law at little gain cost

* window switch and tail capacitor
xwin switched window vss vss sg13_lv_nmos w=40u l=0.13u ng=8 $ under 20 ohm when the window is open
xctail switched vss cap_cmim w=20u l=20u $ 0.6 pF: the current dies away over about 0.3 ns after the window closes

* output series capacitor of the high-pass match
xcout drain rfout cap_cmim w=19.8u l=19.8u $ 0.59 pF: with 2 nH choke and 1.65 nH shunt shows the drain about 100 ohm
.ends output_buffer
