* Impulse generator: data flip-flop, kick delay and the push and pull kick formers
.subckt impulse_generator clk data run vsp kick_up_b kick_down fire vdd vss

* clock buffer
xck1p clk_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u  ; unit inverter, light clk load
xck1n clk_b clk vss vss sg13_lv_nmos w=0.5u l=0.13u
xck2p clk_d clk_b vdd vdd sg13_lv_pmos w=1u l=0.13u  ; drives four gate pairs
xck2n clk_d clk_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* master latch, open while clk is low
xm1n data clk_b master vss sg13_lv_nmos w=0.5u l=0.13u  ; unit transmission gate
xm1p data clk_d master vdd sg13_lv_pmos w=1u l=0.13u
xm2p master_b master vdd vdd sg13_lv_pmos w=1u l=0.13u  ; unit inverter
xm2n master_b master vss vss sg13_lv_nmos w=0.5u l=0.13u
xm3p master_f master_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; weak keeper
xm3n master_f master_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xm4n master_f clk_d master vss sg13_lv_nmos w=0.15u l=0.13u
xm4p master_f clk_b master vdd sg13_lv_pmos w=0.3u l=0.13u

* slave latch, open while clk is high
xs1n master_b clk_d slave vss sg13_lv_nmos w=0.5u l=0.13u  ; unit transmission gate
xs1p master_b clk_b slave vdd sg13_lv_pmos w=1u l=0.13u
xs2p q slave vdd vdd sg13_lv_pmos w=1u l=0.13u  ; unit inverter
xs2n q slave vss vss sg13_lv_nmos w=0.5u l=0.13u
xs3p slave_f q vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; weak keeper
xs3n slave_f q vss vss sg13_lv_nmos w=0.15u l=0.13u
xs4n slave_f clk_b slave vss sg13_lv_nmos w=0.15u l=0.13u
xs4p slave_f clk_d slave vdd sg13_lv_pmos w=0.3u l=0.13u

* side select
xq1p q_b q vdd vdd sg13_lv_pmos w=2u l=0.13u
xq1n q_b q vss vss sg13_lv_nmos w=1u l=0.13u

* starve bias
* The starved stages switch their sources, so each pulse pulls charge from their gate line. A local
* diode with no decoupling settles that line within a nanosecond. On the shared, decoupled vsn the same
* charge took two slots to settle and moved the kick delay with the pulse history. The tails rising at
* window close kick the line up by about 35 mV, and at ss_hot the window closes only 3 ns before the
* next edge, so the diode carries 40 uA to settle it in time.
xk2p starve_bias vsp vdd vdd sg13_lv_pmos w=16u l=1u  ; copies 40 uA
xk2n starve_bias starve_bias vss vss sg13_lv_nmos w=2u l=0.5u ng=2  ; the starve devices' density
xk2c starve_bias vss cap_cmim w=8u l=8u  ; 100 fF: about 0.5 ns with the diode

* kick delay
* Each stage starves only the falling ramp, so run going low clears the chain within a few gate delays.
* The tail is driven high between pulses. Left floating, it crept up through the starve device for
* hundreds of ns, so the charge that the next pulse took from starve_bias depended on the idle time.
xa11p ramp_a1 run vdd vdd sg13_lv_pmos w=1u l=0.13u  ; fast reset
xa11s ramp_a1 starve_bias tail_a1 vss sg13_lv_nmos w=1.5u l=0.5u  ; 30 uA, small gate for little charge per pulse
xa11n tail_a1 run vss vss sg13_lv_nmos w=1u l=0.13u  ; switch, small drop at 30 uA
xa11h tail_a1 run vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; holds the tail high between pulses
xa11c ramp_a1 vss cap_cmim w=2.2u l=2.2u  ; 7 fF: with the small starve devices, puts the kick back near 1.7 ns after the edge at tt
xa12p late_a ramp_a1 vdd vdd sg13_lv_pmos w=1u l=0.13u  ; unit sense inverter
xa12n late_a ramp_a1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xa21p ramp_a2 late_a vdd vdd sg13_lv_pmos w=1u l=0.13u  ; fast reset
xa21s ramp_a2 starve_bias tail_a2 vss sg13_lv_nmos w=1.5u l=0.5u  ; 30 uA
xa21n tail_a2 late_a vss vss sg13_lv_nmos w=1u l=0.13u  ; switch, small drop at 30 uA
xa21h tail_a2 late_a vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; holds the tail high between pulses
xa21c ramp_a2 vss cap_cmim w=2.7u l=2.7u  ; 11 fF
xa22p sense_a2 ramp_a2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u  ; sense inverter, also starts the spacing ramp
xa22n sense_a2 ramp_a2 vss vss sg13_lv_nmos w=0.75u l=0.13u
xa23p sense_a2_b sense_a2 vdd vdd sg13_lv_pmos w=3u l=0.13u  ; taper toward fire
xa23n sense_a2_b sense_a2 vss vss sg13_lv_nmos w=1.5u l=0.13u
xa24p fire sense_a2_b vdd vdd sg13_lv_pmos w=8u l=0.13u  ; drives the first kick ramp, its formers and the close delay
xa24n fire sense_a2_b vss vss sg13_lv_nmos w=4u l=0.13u

* kick widths and spacing
* Each kick lasts while a starved ramp falls from vdd to its sense threshold. A third, lighter ramp
* starts the second kick about half a tank period after the first, whatever the kick width. A local
* short-channel mirror feeds the ramps, because 1u starve devices carry too much drain capacitance for
* a 100 ps ramp. Its 10 uA is the only static current of the block. The ramp switches are made wide
* because a narrow switch drops most of the ramp voltage, pushes the mirror device into triode and lets
* the switch and its gate edge set the ramp, which then follows the process corner like a gate delay.
xk1p fast_bias vsp vdd vdd sg13_lv_pmos w=4u l=1u  ; copies 10 uA, static
xk1n fast_bias fast_bias vss vss sg13_lv_nmos w=0.5u l=0.3u  ; unit finger of the width mirror
xk1c fast_bias vss cap_cmim w=12u l=12u  ; 216 fF holds the bias while the ramps switch

* first kick ramp
xw1p ramp_1 fire vdd vdd sg13_lv_pmos w=1u l=0.13u  ; fast reset
xw1n ramp_1 fire tail_1 vss sg13_lv_nmos w=12u l=0.13u  ; wide, keeps tail_1 above the mirror saturation voltage
xw1s tail_1 fast_bias vss vss sg13_lv_nmos w=24u l=0.3u ng=48  ; 48 x 0.5u fingers, 480 uA
xw2p sense_1 ramp_1 vdd vdd sg13_lv_pmos w=4u l=0.13u  ; sense inverter, sized for a fast end_1
xw2n sense_1 ramp_1 vss vss sg13_lv_nmos w=2u l=0.13u
xw3p end_1 sense_1 vdd vdd sg13_lv_pmos w=12u l=0.13u  ; ends the first kick at the formers
xw3n end_1 sense_1 vss vss sg13_lv_nmos w=6u l=0.13u

* kick spacing ramp
xg1p ramp_s sense_a2 vdd vdd sg13_lv_pmos w=1u l=0.13u  ; starts two stages ahead of fire to make up for its own taper
xg1n ramp_s sense_a2 tail_s vss sg13_lv_nmos w=12u l=0.13u  ; wide, so the mirror and not the slow sense_a2 edge sets the ramp
xg1s tail_s fast_bias vss vss sg13_lv_nmos w=5.5u l=0.3u ng=11  ; 11 x 0.5u fingers, 110 uA, puts the kicks about 115 ps apart
xg2p late_s ramp_s vdd vdd sg13_lv_pmos w=1u l=0.13u  ; same taper as the fire driver, so both kicks start on alike edges
xg2n late_s ramp_s vss vss sg13_lv_nmos w=0.5u l=0.13u
xg3p late_s_b late_s vdd vdd sg13_lv_pmos w=3u l=0.13u
xg3n late_s_b late_s vss vss sg13_lv_nmos w=1.5u l=0.13u
xg4p fire_2 late_s_b vdd vdd sg13_lv_pmos w=8u l=0.13u
xg4n fire_2 late_s_b vss vss sg13_lv_nmos w=4u l=0.13u

* second kick ramp, a copy of the first
xw5p ramp_2 fire_2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xw5n ramp_2 fire_2 tail_2 vss sg13_lv_nmos w=12u l=0.13u
xw5s tail_2 fast_bias vss vss sg13_lv_nmos w=24u l=0.3u ng=48
xw6p sense_2 ramp_2 vdd vdd sg13_lv_pmos w=4u l=0.13u
xw6n sense_2 ramp_2 vss vss sg13_lv_nmos w=2u l=0.13u
xw7p end_2 sense_2 vdd vdd sg13_lv_pmos w=12u l=0.13u
xw7n end_2 sense_2 vss vss sg13_lv_nmos w=6u l=0.13u
xw9p close_2 fire_2 vdd vdd sg13_lv_pmos w=2u l=0.13u  ; dummy, loads fire_2 as the spacing ramp and close delay load fire
xw9n close_2 fire_2 vss vss sg13_lv_nmos w=3u l=0.13u

* kick formers, one nand3 per side and kick
* Every pulse uses both sides. Data 1 sends the pull kick first and the push kick second, data 0 the
* reverse, so both polarities are made by the same devices and their mismatch largely cancels.
xf1p push_1_b fire vdd vdd sg13_lv_pmos w=6u l=0.13u
xf2p push_1_b end_1 vdd vdd sg13_lv_pmos w=6u l=0.13u
xf3p push_1_b q_b vdd vdd sg13_lv_pmos w=6u l=0.13u
xf1n push_1_b fire push_1_s1 vss sg13_lv_nmos w=9u l=0.13u
xf2n push_1_s1 end_1 push_1_s2 vss sg13_lv_nmos w=9u l=0.13u
xf3n push_1_s2 q_b vss vss sg13_lv_nmos w=9u l=0.13u

xf4p pull_1_b fire vdd vdd sg13_lv_pmos w=4u l=0.13u
xf5p pull_1_b end_1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xf6p pull_1_b q vdd vdd sg13_lv_pmos w=4u l=0.13u
xf4n pull_1_b fire pull_1_s1 vss sg13_lv_nmos w=6u l=0.13u
xf5n pull_1_s1 end_1 pull_1_s2 vss sg13_lv_nmos w=6u l=0.13u
xf6n pull_1_s2 q vss vss sg13_lv_nmos w=6u l=0.13u

xf7p push_2_b fire_2 vdd vdd sg13_lv_pmos w=6u l=0.13u
xf8p push_2_b end_2 vdd vdd sg13_lv_pmos w=6u l=0.13u
xf9p push_2_b q vdd vdd sg13_lv_pmos w=6u l=0.13u
xf7n push_2_b fire_2 push_2_s1 vss sg13_lv_nmos w=9u l=0.13u
xf8n push_2_s1 end_2 push_2_s2 vss sg13_lv_nmos w=9u l=0.13u
xf9n push_2_s2 q vss vss sg13_lv_nmos w=9u l=0.13u

xf10p pull_2_b fire_2 vdd vdd sg13_lv_pmos w=4u l=0.13u
xf11p pull_2_b end_2 vdd vdd sg13_lv_pmos w=4u l=0.13u
xf12p pull_2_b q_b vdd vdd sg13_lv_pmos w=4u l=0.13u
xf10n pull_2_b fire_2 pull_2_s1 vss sg13_lv_nmos w=6u l=0.13u
xf11n pull_2_s1 end_2 pull_2_s2 vss sg13_lv_nmos w=6u l=0.13u
xf12n pull_2_s2 q_b vss vss sg13_lv_nmos w=6u l=0.13u

* kick merge, both kicks of a side into one nand2
* Each nand2 pull-down is split into two stacks in opposite order, so the first and second kicks see the
* same gate.
xm5p push push_1_b vdd vdd sg13_lv_pmos w=9u l=0.13u
xm6p push push_2_b vdd vdd sg13_lv_pmos w=9u l=0.13u
xm5n push push_1_b push_s vss sg13_lv_nmos w=6u l=0.13u
xm6n push_s push_2_b vss vss sg13_lv_nmos w=6u l=0.13u
xm9n push push_2_b push_t vss sg13_lv_nmos w=6u l=0.13u
xm10n push_t push_1_b vss vss sg13_lv_nmos w=6u l=0.13u
xm7p pull pull_1_b vdd vdd sg13_lv_pmos w=10u l=0.13u
xm8p pull pull_2_b vdd vdd sg13_lv_pmos w=10u l=0.13u
xm7n pull pull_1_b pull_s vss sg13_lv_nmos w=5u l=0.13u
xm8n pull_s pull_2_b vss vss sg13_lv_nmos w=5u l=0.13u
xm11n pull pull_2_b pull_t vss sg13_lv_nmos w=5u l=0.13u
xm12n pull_t pull_1_b vss vss sg13_lv_nmos w=5u l=0.13u

* push driver
* The pull side has one inverter more. This driver is kept weak so that both sides reach their switches
* at the same time, which keeps the kick spacing equal for both data values.
xu5p kick_up_b push vdd vdd sg13_lv_pmos w=5.6u l=0.13u
xu5n kick_up_b push vss vss sg13_lv_nmos w=2.8u l=0.13u

* pull driver
xd4p pull_d pull vdd vdd sg13_lv_pmos w=8u l=0.13u
xd4n pull_d pull vss vss sg13_lv_nmos w=5u l=0.13u
xd5p kick_down pull_d vdd vdd sg13_lv_pmos w=12u l=0.13u  ; four unit gates and wire, about 40 fF
xd5n kick_down pull_d vss vss sg13_lv_nmos w=10u l=0.13u

.ends impulse_generator
