* MOS resistor across the shaping tank, set by the analog width pin
.subckt tunable_resistor tank width vss

* coupling and DC hold
* The node is coupled to the tank and held at 0 V, so the gate sees the whole
* 0 V to vdd range against a source at vss.
xcc tank node cap_cmim w=26u l=26u  ; 1.0 pF: 39 ohm at 4.1 GHz, so the tank capacitance moves little with width
xrh node vss vss rhigh w=0.5u l=100u  ; 290 kohm: DC hold, over 100 kohm at RF

* gate feed
* The gate is fed through a resistor and split between node and vss, so at
* RF it rides on half the node swing. This cancels the square-law term that
* would make the conductance depend on amplitude and on kick polarity.
* xcgs is smaller than xcgn because the device's own gate-to-bulk and
* gate-to-source capacitance already sits on the vss side.
xrg width gate vss rhigh w=0.5u l=40u  ; 120 kohm: gate time constant far above a period
xcgn node gate cap_cmim w=5.3u l=5.3u  ; 43 fF
xcgs gate vss cap_cmim w=2.5u l=2.5u  ; 10 fF: second harmonic nulled at tt

* resistor device
xm node gate vss vss sg13_lv_nmos w=6.4u l=0.8u ng=4  ; 420 ohm at width = 1.2 V, 1.75 GHz at rfout at ss_hot; long channel for linearity

.ends tunable_resistor
