* MOS resistor across the shaping tank, set by the analog width pin
.subckt tunable_resistor tank width vss

* coupling and DC hold
* The node is coupled to the tank and held at 0 V, so the gate sees the whole
* 0 V to vdd range against a source at vss.
xcc tank node cap_cmim w=18u l=18u   $ 0.49 pF: 80 ohm at 4.1 GHz, small beside 1.2 kohm
xrh node vss vss rhigh w=0.5u l=100u   $ 290 kohm: DC hold, over 100 kohm at RF

* gate feed
* The gate is fed through a resistor and split evenly to node and vss, so at
* RF it rides on half the node swing. This cancels the square-law term that
* would make the conductance depend on amplitude and on kick polarity.
xrg width gate vss rhigh w=0.5u l=40u   $ 120 kohm: gate time constant far above a period
xcgn node gate cap_cmim w=3u l=3u   $ 14 fF: larger than the gate's own capacitance
xcgs gate vss cap_cmim w=3u l=3u   $ 14 fF: matches xcgn

* resistor device
xm node gate vss vss sg13_lv_nmos w=2.3u l=0.8u ng=2   $ 1.2 kohm at width = 1.2 V, loaded Q 7.5; long channel for linearity

.ends tunable_resistor
