* hogpulse pulse combiner: four equal push/pull units into the tank
.subckt combiner kick_up_b kick_down amp1 amp0 vbn vbp tank vdd vss

* code decoder
xp_nor1 nor_mid amp1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xp_nor0 sel1_b amp0 nor_mid vdd sg13_lv_pmos w=1u l=0.13u
xn_nor1 sel1_b amp1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xn_nor0 sel1_b amp0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp_sel1 sel1 sel1_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_sel1 sel1 sel1_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xp_inv3 sel3_b amp1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_inv3 sel3_b amp1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp_sel3 sel3 sel3_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_sel3 sel3 sel3_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xp_nand1 sel4_b amp1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xp_nand0 sel4_b amp0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_nand1 sel4_b amp1 nand_mid vss sg13_lv_nmos w=1u l=0.13u
xn_nand0 nand_mid amp0 vss vss sg13_lv_nmos w=1u l=0.13u
xp_sel4 sel4 sel4_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_sel4 sel4 sel4_b vss vss sg13_lv_nmos w=0.5u l=0.13u


* unit 1, codes 01, 10, 11
xpsrc1 p1 gp1 vdd vdd sg13_lv_pmos w=68u l=0.5u ng=8 $ 0.75 mA at vbp, long L for matching
xpsw1 tank kick_up_b p1 vdd sg13_lv_pmos w=16u l=0.13u ng=4 $ about 60 mV drop at 0.75 mA
xnsw1 tank kick_down n1 vss sg13_lv_nmos w=8u l=0.13u ng=2 $ about 60 mV drop at 0.75 mA
xnsrc1 n1 gn1 vss vss sg13_lv_nmos w=24u l=0.5u ng=4 $ 0.75 mA at vbn, long L for matching
xtgpn1 vbp sel1 gp1 vss sg13_lv_nmos w=1u l=0.13u
xtgpp1 vbp sel1_b gp1 vdd sg13_lv_pmos w=1u l=0.13u
xoffp1 gp1 sel1 vdd vdd sg13_lv_pmos w=1u l=0.13u $ holds the source off when the unit is unused
xtgnn1 vbn sel1 gn1 vss sg13_lv_nmos w=1u l=0.13u
xtgnp1 vbn sel1_b gn1 vdd sg13_lv_pmos w=1u l=0.13u
xoffn1 gn1 sel1_b vss vss sg13_lv_nmos w=1u l=0.13u $ holds the source off when the unit is unused
xcp1 gp1 vdd cap_cmim w=15u l=15u $ 0.34 pF keeps the switch edges off the bias
xcn1 gn1 vss cap_cmim w=15u l=15u $ 0.34 pF keeps the switch edges off the bias

* unit 2, codes 01, 10, 11
xpsrc2 p2 gp2 vdd vdd sg13_lv_pmos w=68u l=0.5u ng=8 $ 0.75 mA at vbp, long L for matching
xpsw2 tank kick_up_b p2 vdd sg13_lv_pmos w=16u l=0.13u ng=4 $ about 60 mV drop at 0.75 mA
xnsw2 tank kick_down n2 vss sg13_lv_nmos w=8u l=0.13u ng=2 $ about 60 mV drop at 0.75 mA
xnsrc2 n2 gn2 vss vss sg13_lv_nmos w=24u l=0.5u ng=4 $ 0.75 mA at vbn, long L for matching
xtgpn2 vbp sel1 gp2 vss sg13_lv_nmos w=1u l=0.13u
xtgpp2 vbp sel1_b gp2 vdd sg13_lv_pmos w=1u l=0.13u
xoffp2 gp2 sel1 vdd vdd sg13_lv_pmos w=1u l=0.13u $ holds the source off when the unit is unused
xtgnn2 vbn sel1 gn2 vss sg13_lv_nmos w=1u l=0.13u
xtgnp2 vbn sel1_b gn2 vdd sg13_lv_pmos w=1u l=0.13u
xoffn2 gn2 sel1_b vss vss sg13_lv_nmos w=1u l=0.13u $ holds the source off when the unit is unused
xcp2 gp2 vdd cap_cmim w=15u l=15u $ 0.34 pF keeps the switch edges off the bias
xcn2 gn2 vss cap_cmim w=15u l=15u $ 0.34 pF keeps the switch edges off the bias

* unit 3, codes 10, 11
xpsrc3 p3 gp3 vdd vdd sg13_lv_pmos w=68u l=0.5u ng=8 $ 0.75 mA at vbp, long L for matching
xpsw3 tank kick_up_b p3 vdd sg13_lv_pmos w=16u l=0.13u ng=4 $ about 60 mV drop at 0.75 mA
xnsw3 tank kick_down n3 vss sg13_lv_nmos w=8u l=0.13u ng=2 $ about 60 mV drop at 0.75 mA
xnsrc3 n3 gn3 vss vss sg13_lv_nmos w=24u l=0.5u ng=4 $ 0.75 mA at vbn, long L for matching
xtgpn3 vbp sel3 gp3 vss sg13_lv_nmos w=1u l=0.13u
xtgpp3 vbp sel3_b gp3 vdd sg13_lv_pmos w=1u l=0.13u
xoffp3 gp3 sel3 vdd vdd sg13_lv_pmos w=1u l=0.13u $ holds the source off when the unit is unused
xtgnn3 vbn sel3 gn3 vss sg13_lv_nmos w=1u l=0.13u
xtgnp3 vbn sel3_b gn3 vdd sg13_lv_pmos w=1u l=0.13u
xoffn3 gn3 sel3_b vss vss sg13_lv_nmos w=1u l=0.13u $ holds the source off when the unit is unused
xcp3 gp3 vdd cap_cmim w=15u l=15u $ 0.34 pF keeps the switch edges off the bias
xcn3 gn3 vss cap_cmim w=15u l=15u $ 0.34 pF keeps the switch edges off the bias

* unit 4, codes 11
xpsrc4 p4 gp4 vdd vdd sg13_lv_pmos w=68u l=0.5u ng=8 $ 0.75 mA at vbp, long L for matching
xpsw4 tank kick_up_b p4 vdd sg13_lv_pmos w=16u l=0.13u ng=4 $ about 60 mV drop at 0.75 mA
xnsw4 tank kick_down n4 vss sg13_lv_nmos w=8u l=0.13u ng=2 $ about 60 mV drop at 0.75 mA
xnsrc4 n4 gn4 vss vss sg13_lv_nmos w=24u l=0.5u ng=4 $ 0.75 mA at vbn, long L for matching
xtgpn4 vbp sel4 gp4 vss sg13_lv_nmos w=1u l=0.13u
xtgpp4 vbp sel4_b gp4 vdd sg13_lv_pmos w=1u l=0.13u
xoffp4 gp4 sel4 vdd vdd sg13_lv_pmos w=1u l=0.13u $ holds the source off when the unit is unused
xtgnn4 vbn sel4 gn4 vss sg13_lv_nmos w=1u l=0.13u
xtgnp4 vbn sel4_b gn4 vdd sg13_lv_pmos w=1u l=0.13u
xoffn4 gn4 sel4_b vss vss sg13_lv_nmos w=1u l=0.13u $ holds the source off when the unit is unused
xcp4 gp4 vdd cap_cmim w=15u l=15u $ 0.34 pF keeps the switch edges off the bias
xcn4 gn4 vss cap_cmim w=15u l=15u $ 0.34 pF keeps the switch edges off the bias

.ends combiner
