* hogpulse output buffer: windowed, degenerated common source with a switched cascode
.subckt output_buffer tank window vgbuf drain rfout vdd vss

* gate coupling and bias
xcin tank gate cap_cmim w=24u l=24u  ; 0.86 pF: 0.88 of the tank swing reaches the gate, about 85 fF on the tank
xrbias vgbuf gate vss rhigh w=0.5u l=40u  ; about 110 kohm, far above the tank's 4 kohm budget

* gain device
xamp inner gate source vss sg13_lv_nmos w=64u l=0.13u ng=16  ; about 20 mS at 2.7 mA; wider costs tank capacitance faster than it adds gain
xrdeg source vss vss rppd w=45u l=1u  ; about 7 ohm: gm Rs near 0.15 is light degeneration for gain, and the buffer's own asymmetry stays within 2.5 %

* window cascode
* The window switches the cascode gate instead of the source. A source switch lets the source
* float up between pulses, and its fall at turn-on pulls the gate down through Cgs by up to 80 mV.
xcas drain window inner vss sg13_lv_nmos w=128u l=0.13u ng=16  ; low Vgs leaves xamp 0.2 V above saturation at ss_hot
xwcap window vss cap_cmim w=8u l=8u  ; 100 fF: holds the cascode gate at RF and slows the current edges for the low-frequency and narrow-band rows

* output series capacitor of the high-pass match
xcout drain rfout cap_cmim w=16.2u l=16.2u  ; 0.40 pF: with the 3.4 nH choke and 2.6 nH shunt the drain sees about 150 ohm
.ends output_buffer
