* hogpulse bias: reference mirrors, buffer replica and vmid
.subckt bias iref vsn vsp vbn vbp vgbuf vmid vdd vss

* reference input
* The mirror devices are long, for matching of the combiner's push and pull charge. We fitted their
* widths on the operating point so that every current stays where the short devices had it. Note
* that the sg13_lv NMOS threshold falls with length and that a single finger wider than about 20 um
* models weaker, so W/L cannot simply be scaled. Fingers stay under 10 um here.
xin iref iref vss vss sg13_lv_nmos w=19.33u l=20u ng=4  ; starve reference: 10 uA in, W fitted to keep vsn
xinr iref vsn vss rppd w=1u l=2u  ; about 600 ohm: with the 2 pF on vsn keeps pin noise off the gates

* starve bias for the PMOS side
xsn vsp vsn vss vss sg13_lv_nmos w=20.02u l=20u ng=4  ; copy of iref, W fitted for the 10.6 uA of the short device it replaces
xsp vsp vsp vdd vdd sg13_lv_pmos w=22.87u l=6u ng=4  ; starve reference for the timing blocks, W fitted to keep vsp

* combiner NMOS reference
xbnm vbn vsp vdd vdd sg13_lv_pmos w=74.92u l=6u ng=12  ; 35 uA
xbnd vbn vbn vss vss sg13_lv_nmos w=15.7u l=10u ng=4  ; W fitted to keep vbn

* combiner PMOS reference
xbpm vbp vsn vss vss sg13_lv_nmos w=167.74u l=20u ng=24  ; 91 uA
xbpd vbp vbp vdd vdd sg13_lv_pmos w=16.4u l=2u ng=4  ; W fitted to keep vbp

* buffer gate replica, one 96th of the buffer
xgbm vgbuf vsp vdd vdd sg13_lv_pmos w=46.96u l=6u ng=8  ; 21 uA: about 2.7 mA in the buffer with the window open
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
