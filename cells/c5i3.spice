* c5i3: V3 of the fifth-order ladder, transfers on phase 1
* sp/sn are the summing nodes that feed v3p/v3n; crossing a branch's inputs sets its sign
.subckt c5i3 vdd vss v2p v2n v3p v3n v4p v4n vcm ib p1e p1e_b p1 p1_b p2e p2e_b p2 p2_b rst rst_b

* ota and cmfb
xota vdd vss sn sp v3p v3n cmfb vbcm ib trimp trimn ota
xcm vdd vss v3p v3n vcm vbcm cmfb p1 p1_b p2 p2_b cmfb

* integrating capacitors, 11 units plus 0.8336 pF; MIM top plate (first node) on the summing side throughout
xcip1 sp v3p sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcip2 sp v3p sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcip3 sp v3p sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcip4 sp v3p sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcip5 sp v3p sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcip6 sp v3p sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcip7 sp v3p sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcip8 sp v3p sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcip9 sp v3p sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcip10 sp v3p sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcip11 sp v3p sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcipf sp v3p sky130_fd_pr__cap_mim_m3_1 w=20.2661 l=20.2661
xcin1 sn v3n sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcin2 sn v3n sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcin3 sn v3n sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcin4 sn v3n sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcin5 sn v3n sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcin6 sn v3n sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcin7 sn v3n sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcin8 sn v3n sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcin9 sn v3n sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcin10 sn v3n sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcin11 sn v3n sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcinf sn v3n sky130_fd_pr__cap_mim_m3_1 w=20.2661 l=20.2661

* reset across each integrating capacitor
xrstp sp v3p rst rst_b vdd vss tg wn=4 wp=8
xrstn sn v3n rst rst_b vdd vss tg wn=4 wp=8

* shared top plates: summing node in phase 1, vcm in phase 2 (early phases)
xtgp top_p sp p1e p1e_b vdd vss tg wn=6 wp=12
xtcp top_p vcm p2e p2e_b vdd vss tg wn=6 wp=12
xtgn top_n sn p1e p1e_b vdd vss tg wn=6 wp=12
xtcn top_n vcm p2e p2e_b vdd vss tg wn=6 wp=12

* V2 coupling, sampled in phase 1 while V2 holds, crossed
xv2sp bv2_p v2n p1 p1_b vdd vss tg wn=6 wp=12
xv2zp bv2_p vcm p2 p2_b vdd vss tg wn=6 wp=12
xcv2p top_p bv2_p sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xv2sn bv2_n v2p p1 p1_b vdd vss tg wn=6 wp=12
xv2zn bv2_n vcm p2 p2_b vdd vss tg wn=6 wp=12
xcv2n top_n bv2_n sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107

* V4 coupling, sampled in phase 1 while V4 holds
xv4sp bv4_p v4p p1 p1_b vdd vss tg wn=6 wp=12
xv4zp bv4_p vcm p2 p2_b vdd vss tg wn=6 wp=12
xcv4p top_p bv4_p sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xv4sn bv4_n v4n p1 p1_b vdd vss tg wn=6 wp=12
xv4zn bv4_n vcm p2 p2_b vdd vss tg wn=6 wp=12
xcv4n top_n bv4_n sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107

* wire loads as in integ1 and integ3 (from integ2's extraction): MIM bottom plates (2% of C) and wiring
cpbv2p bv2_p vss 30f
cpbv2n bv2_n vss 30f
cpbv4p bv4_p vss 30f
cpbv4n bv4_n vss 30f
cptopp top_p vss 20f
cptopn top_n vss 20f
cpsp sp vss 15f
cpsn sn vss 15f
* 155 fF of Miller and sense bottom plates and wiring on each output, plus 2% of 11.83 pF
cpv3p v3p vss 390f
cpv3n v3n vss 390f
cptp trimp vss 20f
cptn trimn vss 20f
cpcmfb cmfb vss 10f
.ends c5i3
