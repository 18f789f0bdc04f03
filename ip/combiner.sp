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

* units
* Each unit gates its own switches, so an unused unit never couples kick edges into the tank or shares
* its floating nodes with it. Both sides fire on every pulse, half a tank period apart.

* unit 1, codes 01, 10, 11
xpsrc1 p1 gp1 vdd vdd sg13_lv_pmos w=30u l=0.5u ng=4  ; about 0.55 mA at vbp, long L for matching
xpsw1 tank up_b1 p1 vdd sg13_lv_pmos w=16u l=0.13u ng=4
xnsw1 tank down1 n1 vss sg13_lv_nmos w=8u l=0.13u ng=2
xnsrc1 n1 gn1 vss vss sg13_lv_nmos w=17.85u l=0.5u ng=2  ; about 0.58 mA at vbn, W centres the pull charge on the push charge at tt (extracted)
xtgpn1 vbp sel1 gp1 vss sg13_lv_nmos w=1u l=0.13u
xtgpp1 vbp sel1_b gp1 vdd sg13_lv_pmos w=1u l=0.13u
xoffp1 gp1 sel1 vdd vdd sg13_lv_pmos w=1u l=0.13u  ; holds the source off when the unit is unused
xtgnn1 vbn sel1 gn1 vss sg13_lv_nmos w=1u l=0.13u
xtgnp1 vbn sel1_b gn1 vdd sg13_lv_pmos w=1u l=0.13u
xoffn1 gn1 sel1_b vss vss sg13_lv_nmos w=1u l=0.13u  ; holds the source off when the unit is unused
xcp1 gp1 vdd cap_cmim w=15u l=15u  ; 0.34 pF keeps the switch edges off the bias
xcn1 gn1 vss cap_cmim w=15u l=15u  ; 0.34 pF keeps the switch edges off the bias
xup1_1p up1_m kick_up_b up1_s vdd sg13_lv_pmos w=6u l=0.13u  ; nor2, passes the push kick only when the unit is used
xup1_2p up1_s sel1_b vdd vdd sg13_lv_pmos w=6u l=0.13u
xup1_1n up1_m kick_up_b vss vss sg13_lv_nmos w=1.5u l=0.13u
xup1_2n up1_m sel1_b vss vss sg13_lv_nmos w=1.5u l=0.13u
xup1_3p up_b1 up1_m vdd vdd sg13_lv_pmos w=8u l=0.13u
xup1_3n up_b1 up1_m vss vss sg13_lv_nmos w=4u l=0.13u
xdn1_1n down1_m kick_down down1_s vss sg13_lv_nmos w=3u l=0.13u  ; nand2, passes the pull kick only when the unit is used
xdn1_2n down1_s sel1 vss vss sg13_lv_nmos w=3u l=0.13u
xdn1_1p down1_m kick_down vdd vdd sg13_lv_pmos w=3u l=0.13u
xdn1_2p down1_m sel1 vdd vdd sg13_lv_pmos w=3u l=0.13u
xdn1_3p down1 down1_m vdd vdd sg13_lv_pmos w=6u l=0.13u
xdn1_3n down1 down1_m vss vss sg13_lv_nmos w=3u l=0.13u

* unit 2, codes 01, 10, 11
xpsrc2 p2 gp2 vdd vdd sg13_lv_pmos w=30u l=0.5u ng=4
xpsw2 tank up_b2 p2 vdd sg13_lv_pmos w=16u l=0.13u ng=4
xnsw2 tank down2 n2 vss sg13_lv_nmos w=8u l=0.13u ng=2
xnsrc2 n2 gn2 vss vss sg13_lv_nmos w=17.85u l=0.5u ng=2
xtgpn2 vbp sel1 gp2 vss sg13_lv_nmos w=1u l=0.13u
xtgpp2 vbp sel1_b gp2 vdd sg13_lv_pmos w=1u l=0.13u
xoffp2 gp2 sel1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xtgnn2 vbn sel1 gn2 vss sg13_lv_nmos w=1u l=0.13u
xtgnp2 vbn sel1_b gn2 vdd sg13_lv_pmos w=1u l=0.13u
xoffn2 gn2 sel1_b vss vss sg13_lv_nmos w=1u l=0.13u
xcp2 gp2 vdd cap_cmim w=15u l=15u
xcn2 gn2 vss cap_cmim w=15u l=15u
xup2_1p up2_m kick_up_b up2_s vdd sg13_lv_pmos w=6u l=0.13u
xup2_2p up2_s sel1_b vdd vdd sg13_lv_pmos w=6u l=0.13u
xup2_1n up2_m kick_up_b vss vss sg13_lv_nmos w=1.5u l=0.13u
xup2_2n up2_m sel1_b vss vss sg13_lv_nmos w=1.5u l=0.13u
xup2_3p up_b2 up2_m vdd vdd sg13_lv_pmos w=8u l=0.13u
xup2_3n up_b2 up2_m vss vss sg13_lv_nmos w=4u l=0.13u
xdn2_1n down2_m kick_down down2_s vss sg13_lv_nmos w=3u l=0.13u
xdn2_2n down2_s sel1 vss vss sg13_lv_nmos w=3u l=0.13u
xdn2_1p down2_m kick_down vdd vdd sg13_lv_pmos w=3u l=0.13u
xdn2_2p down2_m sel1 vdd vdd sg13_lv_pmos w=3u l=0.13u
xdn2_3p down2 down2_m vdd vdd sg13_lv_pmos w=6u l=0.13u
xdn2_3n down2 down2_m vss vss sg13_lv_nmos w=3u l=0.13u

* unit 3, codes 10, 11
xpsrc3 p3 gp3 vdd vdd sg13_lv_pmos w=30u l=0.5u ng=4
xpsw3 tank up_b3 p3 vdd sg13_lv_pmos w=16u l=0.13u ng=4
xnsw3 tank down3 n3 vss sg13_lv_nmos w=8u l=0.13u ng=2
xnsrc3 n3 gn3 vss vss sg13_lv_nmos w=17.85u l=0.5u ng=2
xtgpn3 vbp sel3 gp3 vss sg13_lv_nmos w=1u l=0.13u
xtgpp3 vbp sel3_b gp3 vdd sg13_lv_pmos w=1u l=0.13u
xoffp3 gp3 sel3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xtgnn3 vbn sel3 gn3 vss sg13_lv_nmos w=1u l=0.13u
xtgnp3 vbn sel3_b gn3 vdd sg13_lv_pmos w=1u l=0.13u
xoffn3 gn3 sel3_b vss vss sg13_lv_nmos w=1u l=0.13u
xcp3 gp3 vdd cap_cmim w=15u l=15u
xcn3 gn3 vss cap_cmim w=15u l=15u
xup3_1p up3_m kick_up_b up3_s vdd sg13_lv_pmos w=6u l=0.13u
xup3_2p up3_s sel3_b vdd vdd sg13_lv_pmos w=6u l=0.13u
xup3_1n up3_m kick_up_b vss vss sg13_lv_nmos w=1.5u l=0.13u
xup3_2n up3_m sel3_b vss vss sg13_lv_nmos w=1.5u l=0.13u
xup3_3p up_b3 up3_m vdd vdd sg13_lv_pmos w=8u l=0.13u
xup3_3n up_b3 up3_m vss vss sg13_lv_nmos w=4u l=0.13u
xdn3_1n down3_m kick_down down3_s vss sg13_lv_nmos w=3u l=0.13u
xdn3_2n down3_s sel3 vss vss sg13_lv_nmos w=3u l=0.13u
xdn3_1p down3_m kick_down vdd vdd sg13_lv_pmos w=3u l=0.13u
xdn3_2p down3_m sel3 vdd vdd sg13_lv_pmos w=3u l=0.13u
xdn3_3p down3 down3_m vdd vdd sg13_lv_pmos w=6u l=0.13u
xdn3_3n down3 down3_m vss vss sg13_lv_nmos w=3u l=0.13u

* unit 4, codes 11
xpsrc4 p4 gp4 vdd vdd sg13_lv_pmos w=30u l=0.5u ng=4
xpsw4 tank up_b4 p4 vdd sg13_lv_pmos w=16u l=0.13u ng=4
xnsw4 tank down4 n4 vss sg13_lv_nmos w=8u l=0.13u ng=2
xnsrc4 n4 gn4 vss vss sg13_lv_nmos w=17.85u l=0.5u ng=2
xtgpn4 vbp sel4 gp4 vss sg13_lv_nmos w=1u l=0.13u
xtgpp4 vbp sel4_b gp4 vdd sg13_lv_pmos w=1u l=0.13u
xoffp4 gp4 sel4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xtgnn4 vbn sel4 gn4 vss sg13_lv_nmos w=1u l=0.13u
xtgnp4 vbn sel4_b gn4 vdd sg13_lv_pmos w=1u l=0.13u
xoffn4 gn4 sel4_b vss vss sg13_lv_nmos w=1u l=0.13u
xcp4 gp4 vdd cap_cmim w=15u l=15u
xcn4 gn4 vss cap_cmim w=15u l=15u
xup4_1p up4_m kick_up_b up4_s vdd sg13_lv_pmos w=6u l=0.13u
xup4_2p up4_s sel4_b vdd vdd sg13_lv_pmos w=6u l=0.13u
xup4_1n up4_m kick_up_b vss vss sg13_lv_nmos w=1.5u l=0.13u
xup4_2n up4_m sel4_b vss vss sg13_lv_nmos w=1.5u l=0.13u
xup4_3p up_b4 up4_m vdd vdd sg13_lv_pmos w=8u l=0.13u
xup4_3n up_b4 up4_m vss vss sg13_lv_nmos w=4u l=0.13u
xdn4_1n down4_m kick_down down4_s vss sg13_lv_nmos w=3u l=0.13u
xdn4_2n down4_s sel4 vss vss sg13_lv_nmos w=3u l=0.13u
xdn4_1p down4_m kick_down vdd vdd sg13_lv_pmos w=3u l=0.13u
xdn4_2p down4_m sel4 vdd vdd sg13_lv_pmos w=3u l=0.13u
xdn4_3p down4 down4_m vdd vdd sg13_lv_pmos w=6u l=0.13u
xdn4_3n down4 down4_m vss vss sg13_lv_nmos w=3u l=0.13u

.ends combiner
