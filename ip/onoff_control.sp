* On/off control: edge-set window latch, close delay and slow window driver
.subckt onoff_control clk fire vsp run window vdd vss

* clock buffer
xc1p clk_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u  ; unit inverter, light clk load
xc1n clk_b clk vss vss sg13_lv_nmos w=0.5u l=0.13u
xc2p clk_d clk_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xc2n clk_d clk_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* rising edge detector
xc3p late_1 clk_d vdd vdd sg13_lv_pmos w=0.3u l=0.5u  ; long channel for a 200 ps set pulse
xc3n late_1 clk_d vss vss sg13_lv_nmos w=0.15u l=0.5u
xc4p late_2 late_1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xc4n late_2 late_1 vss vss sg13_lv_nmos w=0.15u l=0.5u
xc5p late_b late_2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xc5n late_b late_2 vss vss sg13_lv_nmos w=0.15u l=0.5u
xc6p set_b clk_d vdd vdd sg13_lv_pmos w=1u l=0.13u  ; nand2, low for about 200 ps per rising edge
xc7p set_b late_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xc6n set_b clk_d set_s vss sg13_lv_nmos w=1u l=0.13u
xc7n set_s late_b vss vss sg13_lv_nmos w=1u l=0.13u

* window latch
* The hold_b pull-ups are twice as strong as those of run, so the latch powers up closed.
xl1p run set_b vdd vdd sg13_lv_pmos w=1u l=0.13u  ; weak side
xl2p run hold_b vdd vdd sg13_lv_pmos w=1u l=0.13u  ; weak side
xl1n run set_b run_s vss sg13_lv_nmos w=1u l=0.13u
xl2n run_s hold_b vss vss sg13_lv_nmos w=1u l=0.13u
xl3p hold_b run vdd vdd sg13_lv_pmos w=2u l=0.13u  ; strong side
xl4p hold_b done_b vdd vdd sg13_lv_pmos w=2u l=0.13u  ; strong side
xl3n hold_b run hold_s vss sg13_lv_nmos w=1u l=0.13u
xl4n hold_s done_b vss vss sg13_lv_nmos w=1u l=0.13u

* close delay
* Three starved stages after fire, so the close tracks the kick delay over corners. Their gate line has
* its own diode, and the tails are driven high between pulses, as in the kick delay.
xk1p starve_bias vsp vdd vdd sg13_lv_pmos w=4u l=1u  ; copies 10 uA
xk1n starve_bias starve_bias vss vss sg13_lv_nmos w=1u l=0.5u  ; the starve devices' density
xk1c starve_bias vss cap_cmim w=8u l=8u  ; 100 fF: about 1 ns with the diode
xb11p ramp_b1 fire vdd vdd sg13_lv_pmos w=1u l=0.13u  ; fast reset
xb11s ramp_b1 starve_bias tail_b1 vss sg13_lv_nmos w=1u l=0.5u  ; 10 uA, small gate for little charge per pulse
xb11n tail_b1 fire vss vss sg13_lv_nmos w=1u l=0.13u  ; switch
xb11h tail_b1 fire vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; holds the tail high between pulses
xb11c ramp_b1 vss cap_cmim w=1.9u l=1.9u  ; 5.4 fF
xb12p late_b1 ramp_b1 vdd vdd sg13_lv_pmos w=1u l=0.13u  ; unit sense inverter
xb12n late_b1 ramp_b1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xb21p ramp_b2 late_b1 vdd vdd sg13_lv_pmos w=1u l=0.13u  ; fast reset
xb21s ramp_b2 starve_bias tail_b2 vss sg13_lv_nmos w=1u l=0.5u  ; 10 uA, small gate for little charge per pulse
xb21n tail_b2 late_b1 vss vss sg13_lv_nmos w=1u l=0.13u  ; switch
xb21h tail_b2 late_b1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; holds the tail high between pulses
xb21c ramp_b2 vss cap_cmim w=1.9u l=1.9u  ; 5.4 fF
xb22p late_b2 ramp_b2 vdd vdd sg13_lv_pmos w=1u l=0.13u  ; unit sense inverter
xb22n late_b2 ramp_b2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xb31p ramp_b3 late_b2 vdd vdd sg13_lv_pmos w=1u l=0.13u  ; fast reset
xb31s ramp_b3 starve_bias tail_b3 vss sg13_lv_nmos w=1u l=0.5u  ; 10 uA, small gate for little charge per pulse
xb31n tail_b3 late_b2 vss vss sg13_lv_nmos w=1u l=0.13u  ; switch
xb31h tail_b3 late_b2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; holds the tail high between pulses
xb31c ramp_b3 vss cap_cmim w=1.4u l=1.4u  ; 3 fF: closes about 3 ns after the kick at tt, where the wide pulse is 40 dB down, for less buffer charge
xb32p done ramp_b3 vdd vdd sg13_lv_pmos w=1u l=0.13u  ; unit sense inverter
xb32n done ramp_b3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xb4p done_b done vdd vdd sg13_lv_pmos w=1u l=0.13u
xb4n done_b done vss vss sg13_lv_nmos w=0.5u l=0.13u

* window driver and edge shaping
* The window edges come from the poly resistor and the gate load (RC of about 0.4 ns), not from a
* starved stage, because a starved driver for 130 fF would kick the bias lines.
xw1p run_b run vdd vdd sg13_lv_pmos w=1u l=0.13u  ; unit inverter
xw1n run_b run vss vss sg13_lv_nmos w=0.5u l=0.13u
xw2p drive run_b vdd vdd sg13_lv_pmos w=3u l=0.13u  ; well below the 4 kohm resistor
xw2n drive run_b vss vss sg13_lv_nmos w=1u l=0.13u
xw3r drive window vss rppd w=0.5u l=6.3u b=0  ; about 3.5 kohm, 10-90 % near 0.9 ns into 95 fF

.ends onoff_control
