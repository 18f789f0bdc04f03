* hogpulse testbench fixture: supply, pins through 50 ohm, rfout load
* Decks set amp1 amp0 cap3 cap2 cap1 cap0 (0 or 1), width (V) and drive node data_src.

vdd vdd 0 {vdd}

* each block's supply through its own ammeter
vmeter_bias vdd vdd_bias 0
vmeter_gen vdd vdd_gen 0
vmeter_win vdd vdd_win 0
vmeter_comb vdd vdd_comb 0
vmeter_buf vdd vdd_buf 0

* clock, 100 MHz, 50 ps edges, first rising edge at 2 ns (50% point)
* clk_high is the high time between 50% points; the duty bench moves it with alterparam.
* clk_count stops the clock after that many edges, and lone_edge, when set, adds one more edge there.
.param clk_high=5n clk_count=1e6 lone_edge=0
vclk clk_mid 0 pulse(0 {vdd} 1.975n 50p 50p {clk_high-50p} 10n {clk_count})
vlone clk_src clk_mid pulse(0 {lone_edge > 0 ? vdd : 0} {max(lone_edge, 1n) - 25p} 50p 50p {clk_high-50p} 1 1)
rclk clk_src clk 50

* data through 50 ohm
rdata data_src data 50

* reference current into the pin
iiref 0 iref_src dc 10u
riref iref_src iref 50

* static pins
vamp1 amp1 0 {amp1*vdd}
vamp0 amp0 0 {amp0*vdd}
vcap3 cap3 0 {cap3*vdd}
vcap2 cap2 0 {cap2*vdd}
vcap1 cap1 0 {cap1*vdd}
vcap0 cap0 0 {cap0*vdd}
vwidth width 0 {width}

xdut clk data iref amp1 amp0 cap3 cap2 cap1 cap0 width rfout vdd_bias vdd_gen vdd_win vdd_comb vdd_buf 0 hogpulse_core

* The data flip-flop and the window latch are bistable, and gmin stepping alone failed to find an
* operating point in some runs at sf and in some mismatch samples. These give the state they hold
* with clk low and the window closed.
.nodeset v(xdut.xgen.master)=0 v(xdut.xgen.master_b)={vdd} v(xdut.xgen.slave)={vdd} v(xdut.xgen.q)=0
.nodeset v(xdut.xwin.run)=0 v(xdut.xwin.hold_b)={vdd}

* pad: ESD pair, 80 fF, 50 ohm antenna
xesd_vdd vdd rfout 0 diodevdd_2kv
xesd_vss vdd rfout 0 diodevss_2kv
cpad rfout 0 80f
rload rfout 0 50
