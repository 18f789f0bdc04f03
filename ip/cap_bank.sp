* Binary capacitor bank that centres the shaping tank on 4.1 GHz
.subckt cap_bank tank cap3 cap2 cap1 cap0 vss

* fixed part
* The drawn bank puts about 40 fF of wiring on the tank and the drawn combiner 20.5 fF, so the
* fixed part shrank from 140 fF (10u x 9.2u) to give that capacitance back.
xfix tank vss cap_cmim w=2.95u l=2.95u  ; 13.5 fF: the earlier 34 fF less the combiner's 20.5 fF

* switched units
* Bit N is 2^N copies of one unit: a cap_cmim grounded through an NMOS switch, whose gate
* is fed through its own resistor so that it follows the drain at RF. The gate overlap
* capacitances then sit in series between drain and source, which cuts the off capacitance
* by about a third and so widens the trim range.

* bit 0
* The switch's interleaved Metal1 fingers add about 15 fF from each drain to vss once drawn,
* which shrinks the off-state step. The unit grew from 4u x 5.8u to 4u x 6.5u to win it back.
xc0_1 tank d0 cap_cmim w=4u l=6.5u  ; 40 fF: 2% tank step once the off switch and its wiring are in series
xm0_1 d0 g0_1 vss vss sg13_lv_nmos w=110u l=0.13u ng=22  ; 6 ohm, unit Q near 190: bank above 15 kohm at the top code
xrg0_1 cap0 g0_1 vss rhigh w=0.5u l=40u  ; 120 kohm: gate time constant well above a period

* bit 1
xc1_1 tank d1 cap_cmim w=4u l=6.5u
xm1_1 d1 g1_1 vss vss sg13_lv_nmos w=110u l=0.13u ng=22
xrg1_1 cap1 g1_1 vss rhigh w=0.5u l=40u
xc1_2 tank d1 cap_cmim w=4u l=6.5u
xm1_2 d1 g1_2 vss vss sg13_lv_nmos w=110u l=0.13u ng=22
xrg1_2 cap1 g1_2 vss rhigh w=0.5u l=40u

* bit 2
xc2_1 tank d2 cap_cmim w=4u l=6.5u
xm2_1 d2 g2_1 vss vss sg13_lv_nmos w=110u l=0.13u ng=22
xrg2_1 cap2 g2_1 vss rhigh w=0.5u l=40u
xc2_2 tank d2 cap_cmim w=4u l=6.5u
xm2_2 d2 g2_2 vss vss sg13_lv_nmos w=110u l=0.13u ng=22
xrg2_2 cap2 g2_2 vss rhigh w=0.5u l=40u
xc2_3 tank d2 cap_cmim w=4u l=6.5u
xm2_3 d2 g2_3 vss vss sg13_lv_nmos w=110u l=0.13u ng=22
xrg2_3 cap2 g2_3 vss rhigh w=0.5u l=40u
xc2_4 tank d2 cap_cmim w=4u l=6.5u
xm2_4 d2 g2_4 vss vss sg13_lv_nmos w=110u l=0.13u ng=22
xrg2_4 cap2 g2_4 vss rhigh w=0.5u l=40u

* bit 3
xc3_1 tank d3 cap_cmim w=4u l=6.5u
xm3_1 d3 g3_1 vss vss sg13_lv_nmos w=110u l=0.13u ng=22
xrg3_1 cap3 g3_1 vss rhigh w=0.5u l=40u
xc3_2 tank d3 cap_cmim w=4u l=6.5u
xm3_2 d3 g3_2 vss vss sg13_lv_nmos w=110u l=0.13u ng=22
xrg3_2 cap3 g3_2 vss rhigh w=0.5u l=40u
xc3_3 tank d3 cap_cmim w=4u l=6.5u
xm3_3 d3 g3_3 vss vss sg13_lv_nmos w=110u l=0.13u ng=22
xrg3_3 cap3 g3_3 vss rhigh w=0.5u l=40u
xc3_4 tank d3 cap_cmim w=4u l=6.5u
xm3_4 d3 g3_4 vss vss sg13_lv_nmos w=110u l=0.13u ng=22
xrg3_4 cap3 g3_4 vss rhigh w=0.5u l=40u
xc3_5 tank d3 cap_cmim w=4u l=6.5u
xm3_5 d3 g3_5 vss vss sg13_lv_nmos w=110u l=0.13u ng=22
xrg3_5 cap3 g3_5 vss rhigh w=0.5u l=40u
xc3_6 tank d3 cap_cmim w=4u l=6.5u
xm3_6 d3 g3_6 vss vss sg13_lv_nmos w=110u l=0.13u ng=22
xrg3_6 cap3 g3_6 vss rhigh w=0.5u l=40u
xc3_7 tank d3 cap_cmim w=4u l=6.5u
xm3_7 d3 g3_7 vss vss sg13_lv_nmos w=110u l=0.13u ng=22
xrg3_7 cap3 g3_7 vss rhigh w=0.5u l=40u
xc3_8 tank d3 cap_cmim w=4u l=6.5u
xm3_8 d3 g3_8 vss vss sg13_lv_nmos w=110u l=0.13u ng=22
xrg3_8 cap3 g3_8 vss rhigh w=0.5u l=40u

* drain pull-downs
* One per bit, not one per unit. Each rhigh loads its swinging drain through its own distributed
* capacitance, and fifteen of them took the code-0 bank from 94 to 40 kohm at 4.1 GHz.
xrd0 d0 vss vss rhigh w=0.5u l=40u  ; 120 kohm: off drain held at 0 V
xrd1 d1 vss vss rhigh w=0.5u l=40u
xrd2 d2 vss vss rhigh w=0.5u l=40u
xrd3 d3 vss vss rhigh w=0.5u l=40u

.ends cap_bank
