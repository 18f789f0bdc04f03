* Impulse generator: data flip-flop, kick delay and the push and pull kick formers
.subckt impulse_generator clk data run vsn vsp kick_up_b kick_down fire vdd vss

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

* side select, q_b high picks the push kick
xq1p q_b q vdd vdd sg13_lv_pmos w=2u l=0.13u  ; drives two gate stacks
xq1n q_b q vss vss sg13_lv_nmos w=1u l=0.13u

* kick delay
* Each stage starves only the falling ramp, so run going low clears the chain within a few gate delays.
xa11p ramp_a1 run vdd vdd sg13_lv_pmos w=1u l=0.13u  ; fast reset
xa11s ramp_a1 vsn tail_a1 vss sg13_lv_nmos w=6u l=1u ng=3  ; 3 x 2u fingers, 30 uA
xa11n tail_a1 run vss vss sg13_lv_nmos w=1u l=0.13u  ; switch, small drop at 30 uA
xa11c ramp_a1 vss cap_cmim w=1.8u l=1.8u  ; 5 fF
xa12p late_a ramp_a1 vdd vdd sg13_lv_pmos w=1u l=0.13u  ; unit sense inverter
xa12n late_a ramp_a1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xa21p ramp_a2 late_a vdd vdd sg13_lv_pmos w=1u l=0.13u  ; fast reset
xa21s ramp_a2 vsn tail_a2 vss sg13_lv_nmos w=6u l=1u ng=3  ; 3 x 2u fingers, 30 uA
xa21n tail_a2 late_a vss vss sg13_lv_nmos w=1u l=0.13u  ; switch, small drop at 30 uA
xa21c ramp_a2 vss cap_cmim w=1.8u l=1.8u  ; 5 fF
xa22p sense_a2 ramp_a2 vdd vdd sg13_lv_pmos w=1u l=0.13u  ; unit sense inverter
xa22n sense_a2 ramp_a2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xa23p sense_a2_b sense_a2 vdd vdd sg13_lv_pmos w=2u l=0.13u  ; taper toward fire
xa23n sense_a2_b sense_a2 vss vss sg13_lv_nmos w=1u l=0.13u
xa24p fire sense_a2_b vdd vdd sg13_lv_pmos w=4u l=0.13u  ; drives the width stage, splitters and close delay
xa24n fire sense_a2_b vss vss sg13_lv_nmos w=2u l=0.13u

* impulse width
* A local short-channel mirror feeds the width stage, because 1u starve devices carry too much
* drain capacitance for a 100 ps ramp. Its 10 uA is the only static current of the block.
xk1p fast_bias vsp vdd vdd sg13_lv_pmos w=4u l=1u  ; copies 10 uA, static
xk1n fast_bias fast_bias vss vss sg13_lv_nmos w=0.5u l=0.3u  ; unit finger of the width mirror
xk1c fast_bias vss cap_cmim w=12u l=12u  ; 216 fF holds the bias while the width stage switches
xw1p ramp_w fire vdd vdd sg13_lv_pmos w=1u l=0.13u  ; fast reset
xw1n ramp_w fire tail_w vss sg13_lv_nmos w=2u l=0.13u  ; low drop so the mirror sets the current
xw1s tail_w fast_bias vss vss sg13_lv_nmos w=16u l=0.3u ng=32  ; 32 x 0.5u fingers, 320 uA, sets the 110 ps width
xw2p delayed_1 ramp_w vdd vdd sg13_lv_pmos w=1u l=0.13u  ; unit sense inverter, light ramp load
xw2n delayed_1 ramp_w vss vss sg13_lv_nmos w=0.5u l=0.13u
xw3p delayed_b delayed_1 vdd vdd sg13_lv_pmos w=4u l=0.13u  ; drives e2 and e4
xw3n delayed_b delayed_1 vss vss sg13_lv_nmos w=2u l=0.13u

* edge phases for both kicks
* Both edges reach the nor3 through one inverter and the nand3 through two, so each kick sees the
* same edge pair. e3 and e4 are sized so the push kick leaves together with the pull kick at tt.
xe1p fire_b fire vdd vdd sg13_lv_pmos w=5u l=0.13u  ; balanced rise and fall
xe1n fire_b fire vss vss sg13_lv_nmos w=2.5u l=0.13u
xe2p delayed delayed_b vdd vdd sg13_lv_pmos w=5u l=0.13u  ; same as e1, same load
xe2n delayed delayed_b vss vss sg13_lv_nmos w=2.5u l=0.13u
xe3p fire_late fire_b vdd vdd sg13_lv_pmos w=8u l=0.13u  ; lag that lines the push kick up with the pull kick
xe3n fire_late fire_b vss vss sg13_lv_nmos w=4u l=0.13u
xe4p delayed_late_b delayed vdd vdd sg13_lv_pmos w=8u l=0.13u  ; same as e3
xe4n delayed_late_b delayed vss vss sg13_lv_nmos w=4u l=0.13u

* push kick, nand3
* The select device sits next to the output, so the idle side never shares charge with the stack.
xu1p push_b q_b vdd vdd sg13_lv_pmos w=1.6u l=0.13u  ; balanced against the 2.4u stack
xu2p push_b fire_late vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xu3p push_b delayed_late_b vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xu1n push_b q_b push_s1 vss sg13_lv_nmos w=2.4u l=0.13u  ; three in series
xu2n push_s1 fire_late push_s2 vss sg13_lv_nmos w=2.4u l=0.13u
xu3n push_s2 delayed_late_b vss vss sg13_lv_nmos w=2.4u l=0.13u

* push driver
xu4p push push_b vdd vdd sg13_lv_pmos w=2.4u l=0.13u  ; fanout 4 into the last stage
xu4n push push_b vss vss sg13_lv_nmos w=1.2u l=0.13u
xu5p kick_up_b push vdd vdd sg13_lv_pmos w=10u l=0.13u  ; about 80 fF of switch gates
xu5n kick_up_b push vss vss sg13_lv_nmos w=5u l=0.13u

* pull kick, nor3
xd1p pull q_b pull_s1 vdd sg13_lv_pmos w=6u l=0.13u  ; three in series, sets the kick start
xd2p pull_s1 fire_b pull_s2 vdd sg13_lv_pmos w=6u l=0.13u
xd3p pull_s2 delayed vdd vdd sg13_lv_pmos w=6u l=0.13u
xd1n pull q_b vss vss sg13_lv_nmos w=1.2u l=0.13u  ; sets the kick end
xd2n pull fire_b vss vss sg13_lv_nmos w=1.2u l=0.13u
xd3n pull delayed vss vss sg13_lv_nmos w=1.2u l=0.13u

* pull driver
* d4 switches low so the slow nor3 rise is not stretched, and its size trims the pull width to the push width.
xd4p pull_b pull vdd vdd sg13_lv_pmos w=2.8u l=0.13u  ; low threshold, sized up for the 32 um of pull switches
xd4n pull_b pull vss vss sg13_lv_nmos w=2u l=0.13u
xd5p kick_down pull_b vdd vdd sg13_lv_pmos w=12u l=0.13u  ; full swing into about 60 fF of switch gates within the 110 ps kick
xd5n kick_down pull_b vss vss sg13_lv_nmos w=3u l=0.13u

.ends impulse_generator
