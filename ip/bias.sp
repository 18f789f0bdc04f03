* hogpulse bias: reference mirrors, buffer replica and vmid
.subckt bias iref vsn vsp vbn vbp vgbuf vmid vdd vss

* reference input
xin iref iref vss vss sg13_lv_nmos w=2u l=1u  ; starve reference: 10 uA in, long L for matching
xinr iref vsn vss rppd w=1u l=2u  ; about 600 ohm: with the 2 pF on vsn keeps pin noise off the gates

* starve bias for the PMOS side
xsn vsp vsn vss vss sg13_lv_nmos w=2u l=1u  ; 1:1 copy of iref
xsp vsp vsp vdd vdd sg13_lv_pmos w=4u l=1u  ; starve reference for the timing blocks

* combiner NMOS reference
xbnm vbn vsp vdd vdd sg13_lv_pmos w=26u l=1u  ; 35 uA at tt: a single 26 um finger models weaker than its ratio to xsp
xbnd vbn vbn vss vss sg13_lv_nmos w=1.6u l=0.5u  ; same length as the unit sources

* combiner PMOS reference
xbpm vbp vsn vss vss sg13_lv_nmos w=13u l=1u  ; 91 uA at tt
xbpd vbp vbp vdd vdd sg13_lv_pmos w=4.5u l=0.5u  ; same length as the unit sources

* buffer gate replica, one 96th of the buffer
xgbm vgbuf vsp vdd vdd sg13_lv_pmos w=8.5u l=1u  ; 21 uA: about 2.7 mA in the buffer with the window open
xgbc vgbuf vdd rdrain vss sg13_lv_nmos w=1.34u l=0.13u  ; replica of the open window cascode, 128u/96
xgbd rdrain vgbuf rsrc vss sg13_lv_nmos w=0.67u l=0.13u  ; 64u/96
xgbr rsrc vss vss rppd w=0.5u l=1.07u  ; 96 times the buffer's degeneration

* mid-supply for the coil's cold end
* Push and pull charge differ by up to a fifth over the corners, and that net charge flows through the
* tank coil into vmid on every pulse. The divider is made stiff enough that a running stream moves vmid
* by tens of mV instead of a few hundred. Note that a stream takes about a microsecond to settle it,
* longer than the benches run.
xmidt vdd vmid vss rppd w=0.5u l=23u  ; 12 kohm: 50 uA through the divider
xmidb vmid vss vss rppd w=0.5u l=23u  ; 12 kohm
xmidc vmid vss cap_cmim w=163u l=163u  ; 40 pF: the tank current returns through it, 1 ohm at 4.1 GHz

* decoupling
xdsn vsn vss cap_cmim w=36u l=36u  ; 2 pF
xdsp vsp vdd cap_cmim w=36u l=36u  ; 2 pF
xdbn vbn vss cap_cmim w=36u l=36u  ; 2 pF
xdbp vbp vdd cap_cmim w=36u l=36u  ; 2 pF
xdgb vgbuf vss cap_cmim w=26u l=26u  ; 1 pF
.ends bias
