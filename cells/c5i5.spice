* c5i5: V5 of the fifth-order ladder and the filter output, transfers on phase 1, carries the trim nodes
* sp/sn are the summing nodes that feed v5p/v5n; crossing a branch's inputs sets its sign
.subckt c5i5 vdd vss v4p v4n v5p v5n vcm ib tp tn p1e p1e_b p1 p1_b p2e p2e_b p2 p2_b rst rst_b

* ota and cmfb
xota vdd vss sn sp v5p v5n cmfb vbcm ib tp tn ota
xcm vdd vss v5p v5n vcm vbcm cmfb p1 p1_b p2 p2_b cmfb

* integrating capacitors, 6 units plus 0.8713 pF; MIM top plate (first node) on the summing side throughout
xcip1 sp v5p sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcip2 sp v5p sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcip3 sp v5p sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcip4 sp v5p sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcip5 sp v5p sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcip6 sp v5p sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcipf sp v5p sky130_fd_pr__cap_mim_m3_1 w=20.7222 l=20.7222
xcin1 sn v5n sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcin2 sn v5n sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcin3 sn v5n sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcin4 sn v5n sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcin5 sn v5n sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcin6 sn v5n sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcinf sn v5n sky130_fd_pr__cap_mim_m3_1 w=20.7222 l=20.7222

* reset across each integrating capacitor
xrstp sp v5p rst rst_b vdd vss tg wn=4 wp=8
xrstn sn v5n rst rst_b vdd vss tg wn=4 wp=8

* shared top plates: summing node in phase 1, vcm in phase 2 (early phases)
xtgp top_p sp p1e p1e_b vdd vss tg wn=6 wp=12
xtcp top_p vcm p2e p2e_b vdd vss tg wn=6 wp=12
xtgn top_n sn p1e p1e_b vdd vss tg wn=6 wp=12
xtcn top_n vcm p2e p2e_b vdd vss tg wn=6 wp=12

* V4 coupling, sampled in phase 1 while V4 holds, crossed
xv4sp bv4_p v4n p1 p1_b vdd vss tg wn=6 wp=12
xv4zp bv4_p vcm p2 p2_b vdd vss tg wn=6 wp=12
xcv4p top_p bv4_p sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xv4sn bv4_n v4p p1 p1_b vdd vss tg wn=6 wp=12
xv4zn bv4_n vcm p2 p2_b vdd vss tg wn=6 wp=12
xcv4n top_n bv4_n sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107

* load termination, delayed: sampled at the end of phase 2, crossed
xtesp bte_p v5n p2 p2_b vdd vss tg wn=6 wp=12
xtezp bte_p vcm p1 p1_b vdd vss tg wn=6 wp=12
xctep top_p bte_p sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xtesn bte_n v5p p2 p2_b vdd vss tg wn=6 wp=12
xtezn bte_n vcm p1 p1_b vdd vss tg wn=6 wp=12
xcten top_n bte_n sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107

* wire loads as in integ3 (from integ2's extraction): MIM bottom plates (2% of C) and wiring
cpbv4p bv4_p vss 30f
cpbv4n bv4_n vss 30f
cpbtep bte_p vss 30f
cpbten bte_n vss 30f
cptopp top_p vss 20f
cptopn top_n vss 20f
cpsp sp vss 15f
cpsn sn vss 15f
* 155 fF of Miller and sense bottom plates and wiring on each output, plus 2% of 6.87 pF
cpv5p v5p vss 290f
cpv5n v5n vss 290f
cptp tp vss 20f
cptn tn vss 20f
cpcmfb cmfb vss 10f
.ends c5i5
