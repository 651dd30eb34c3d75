* c5i24: V2 and V4 (the inductor currents) of the fifth-order ladder, transfers on phase 2
* sp/sn are the summing nodes that feed vop/von; crossing a branch's inputs sets its sign. As V2
* the ahead input is V1 and the behind input V3; as V4 they are V3 and V5.
.subckt c5i24 vdd vss vap van vop von vbp vbn vcm ib p1e p1e_b p1 p1_b p2e p2e_b p2 p2_b rst rst_b

* ota and cmfb; the cmfb sees its phases swapped so that they keep the same relation to the transfer
xota vdd vss sn sp vop von cmfb vbcm ib trimp trimn ota
xcm vdd vss vop von vcm vbcm cmfb p2 p2_b p1 p1_b cmfb

* integrating capacitors, 8 units plus 0.2158 pF; MIM top plate (first node) on the summing side throughout
xcip1 sp vop sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcip2 sp vop sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcip3 sp vop sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcip4 sp vop sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcip5 sp vop sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcip6 sp vop sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcip7 sp vop sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcip8 sp vop sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcipf sp vop sky130_fd_pr__cap_mim_m3_1 w=10.2385 l=10.2385
xcin1 sn von sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcin2 sn von sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcin3 sn von sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcin4 sn von sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcin5 sn von sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcin6 sn von sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcin7 sn von sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcin8 sn von sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcinf sn von sky130_fd_pr__cap_mim_m3_1 w=10.2385 l=10.2385

* reset across each integrating capacitor
xrstp sp vop rst rst_b vdd vss tg wn=4 wp=8
xrstn sn von rst rst_b vdd vss tg wn=4 wp=8

* shared top plates: summing node in phase 2, vcm in phase 1 (early phases)
xtgp top_p sp p2e p2e_b vdd vss tg wn=6 wp=12
xtcp top_p vcm p1e p1e_b vdd vss tg wn=6 wp=12
xtgn top_n sn p2e p2e_b vdd vss tg wn=6 wp=12
xtcn top_n vcm p1e p1e_b vdd vss tg wn=6 wp=12

* ahead input (V1 or V3), sampled in phase 2 while it holds, crossed
xvasp bva_p van p2 p2_b vdd vss tg wn=6 wp=12
xvazp bva_p vcm p1 p1_b vdd vss tg wn=6 wp=12
xcvap top_p bva_p sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xvasn bva_n vap p2 p2_b vdd vss tg wn=6 wp=12
xvazn bva_n vcm p1 p1_b vdd vss tg wn=6 wp=12
xcvan top_n bva_n sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107

* behind input (V3 or V5), sampled in phase 2 while it holds
xvbsp bvb_p vbp p2 p2_b vdd vss tg wn=6 wp=12
xvbzp bvb_p vcm p1 p1_b vdd vss tg wn=6 wp=12
xcvbp top_p bvb_p sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xvbsn bvb_n vbn p2 p2_b vdd vss tg wn=6 wp=12
xvbzn bvb_n vcm p1 p1_b vdd vss tg wn=6 wp=12
xcvbn top_n bvb_n sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107

* wire loads as in integ2's extraction: MIM bottom plates (2% of C) and wiring
cpbvap bva_p vss 30f
cpbvan bva_n vss 30f
cpbvbp bvb_p vss 30f
cpbvbn bvb_n vss 30f
cptopp top_p vss 20f
cptopn top_n vss 20f
cpsp sp vss 15f
cpsn sn vss 15f
* 155 fF of Miller and sense bottom plates and wiring on each output, plus 2% of 8.22 pF
cpvop vop vss 320f
cpvon von vss 320f
cptp trimp vss 20f
cptn trimn vss 20f
cpcmfb cmfb vss 10f
.ends c5i24
