* Binary capacitor bank that centres the shaping tank on 4.1 GHz
.subckt cap_bank tank cap3 cap2 cap1 cap0 vss

* fixed part
xfix tank vss cap_cmim w=10u l=9.2u   $ 140 fF: code 7 lands on 4.1 GHz at typical

* switched units
xc0 tank d0 cap_cmim w=4u l=5.8u   $ 36 fF: 2% tank step once the off switch is in series
xc1 tank d1 cap_cmim w=4u l=11.6u
xc2 tank d2 cap_cmim w=4u l=23.2u
xc3 tank d3 cap_cmim w=4u l=46.4u

* switches
xm0 d0 g0 vss vss sg13_lv_nmos w=110u l=0.13u ng=22   $ 6 ohm, unit Q near 190: bank above 15 kohm at the top code
xm1 d1 g1 vss vss sg13_lv_nmos w=220u l=0.13u ng=44
xm2 d2 g2 vss vss sg13_lv_nmos w=440u l=0.13u ng=88
xm3 d3 g3 vss vss sg13_lv_nmos w=880u l=0.13u ng=176

* gate feeds
* The gates are fed through resistors so that they follow the drain at RF. The
* gate overlap capacitances then sit in series between drain and source, which
* cuts the off capacitance by about a third and so widens the trim range.
xrg0 cap0 g0 vss rhigh w=0.5u l=40u   $ 120 kohm: gate time constant well above a period
xrg1 cap1 g1 vss rhigh w=0.5u l=40u
xrg2 cap2 g2 vss rhigh w=0.5u l=40u
xrg3 cap3 g3 vss rhigh w=0.5u l=40u

* drain pull-downs
xrd0 d0 vss vss rhigh w=0.5u l=40u   $ 120 kohm: off drain held at 0 V
xrd1 d1 vss vss rhigh w=0.5u l=40u
xrd2 d2 vss vss rhigh w=0.5u l=40u
xrd3 d3 vss vss rhigh w=0.5u l=40u

.ends cap_bank
