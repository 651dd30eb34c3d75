* integ2: V2 (the inductor current) of the ladder, transfers on phase 2
* sp/sn are the summing nodes that feed v2p/v2n; crossing a branch's inputs sets its sign
.subckt integ2 vdd vss v1p v1n v2p v2n v3p v3n vcm ib p1e p1e_b p1 p1_b p2e p2e_b p2 p2_b rst rst_b

* ota and cmfb; the cmfb sees its phases swapped so that they keep the same relation to the transfer
xota vdd vss sn sp v2p v2n cmfb vbcm ib trimp trimn ota
xcm vdd vss v2p v2n vcm vbcm cmfb p2 p2_b p1 p1_b cmfb

* integrating capacitors, 6 units plus 0.0456 pF; MIM top plate (first node) on the summing side throughout
xcip1 sp v2p sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcip2 sp v2p sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcip3 sp v2p sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcip4 sp v2p sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcip5 sp v2p sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcip6 sp v2p sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcipf sp v2p sky130_fd_pr__cap_mim_m3_1 w=4.6249 l=4.6249
xcin1 sn v2n sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcin2 sn v2n sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcin3 sn v2n sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcin4 sn v2n sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcin5 sn v2n sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcin6 sn v2n sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcinf sn v2n sky130_fd_pr__cap_mim_m3_1 w=4.6249 l=4.6249

* reset across each integrating capacitor
xrstp sp v2p rst rst_b vdd vss tg wn=4 wp=8
xrstn sn v2n rst rst_b vdd vss tg wn=4 wp=8

* shared top plates: summing node in phase 2, vcm in phase 1 (early phases)
xtgp top_p sp p2e p2e_b vdd vss tg wn=6 wp=12
xtcp top_p vcm p1e p1e_b vdd vss tg wn=6 wp=12
xtgn top_n sn p2e p2e_b vdd vss tg wn=6 wp=12
xtcn top_n vcm p1e p1e_b vdd vss tg wn=6 wp=12

* V1 coupling, sampled in phase 2 while V1 holds, crossed
xv1sp bv1_p v1n p2 p2_b vdd vss tg wn=6 wp=12
xv1zp bv1_p vcm p1 p1_b vdd vss tg wn=6 wp=12
xcv1p top_p bv1_p sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xv1sn bv1_n v1p p2 p2_b vdd vss tg wn=6 wp=12
xv1zn bv1_n vcm p1 p1_b vdd vss tg wn=6 wp=12
xcv1n top_n bv1_n sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107

* V3 coupling, sampled in phase 2 while V3 holds
xv3sp bv3_p v3p p2 p2_b vdd vss tg wn=6 wp=12
xv3zp bv3_p vcm p1 p1_b vdd vss tg wn=6 wp=12
xcv3p top_p bv3_p sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xv3sn bv3_n v3n p2 p2_b vdd vss tg wn=6 wp=12
xv3zn bv3_n vcm p1 p1_b vdd vss tg wn=6 wp=12
xcv3n top_n bv3_n sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
.ends integ2
