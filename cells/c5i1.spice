* c5i1: V1 of the fifth-order ladder, transfers on phase 1
* sp/sn are the summing nodes that feed v1p/v1n; crossing a branch's inputs sets its sign
.subckt c5i1 vdd vss inp inn v1p v1n v2p v2n vcm ib p1e p1e_b p1 p1_b p2e p2e_b p2 p2_b rst rst_b

* ota and cmfb
xota vdd vss sn sp v1p v1n cmfb vbcm ib trimp trimn ota
xcm vdd vss v1p v1n vcm vbcm cmfb p1 p1_b p2 p2_b cmfb

* integrating capacitors, 6 units plus 0.8713 pF; MIM top plate (first node) on the summing side throughout
xcip1 sp v1p sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcip2 sp v1p sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcip3 sp v1p sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcip4 sp v1p sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcip5 sp v1p sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcip6 sp v1p sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcipf sp v1p sky130_fd_pr__cap_mim_m3_1 w=20.7222 l=20.7222
xcin1 sn v1n sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcin2 sn v1n sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcin3 sn v1n sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcin4 sn v1n sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcin5 sn v1n sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcin6 sn v1n sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcinf sn v1n sky130_fd_pr__cap_mim_m3_1 w=20.7222 l=20.7222

* reset across each integrating capacitor
xrstp sp v1p rst rst_b vdd vss tg wn=4 wp=8
xrstn sn v1n rst rst_b vdd vss tg wn=4 wp=8

* shared top plates: summing node in phase 1, vcm in phase 2 (early phases)
xtgp top_p sp p1e p1e_b vdd vss tg wn=6 wp=12
xtcp top_p vcm p2e p2e_b vdd vss tg wn=6 wp=12
xtgn top_n sn p1e p1e_b vdd vss tg wn=6 wp=12
xtcn top_n vcm p2e p2e_b vdd vss tg wn=6 wp=12

* input branch, delay-free, crossed: 2.0234 pF, the input scale of ladder3, which centres the 1 kHz gain here too
xinsp bin_p inn p1 p1_b vdd vss tg wn=6 wp=12
xinzp bin_p vcm p2 p2_b vdd vss tg wn=6 wp=12
xcinp1 top_p bin_p sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcinp2 top_p bin_p sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcinpf top_p bin_p sky130_fd_pr__cap_mim_m3_1 w=3.2705 l=3.2705
xinsn bin_n inp p1 p1_b vdd vss tg wn=6 wp=12
xinzn bin_n vcm p2 p2_b vdd vss tg wn=6 wp=12
xcinn1 top_n bin_n sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcinn2 top_n bin_n sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xcinnf top_n bin_n sky130_fd_pr__cap_mim_m3_1 w=3.2705 l=3.2705

* source termination, delay-free (carries V1 of this transfer)
xtesp bte_p v1p p1 p1_b vdd vss tg wn=6 wp=12
xtezp bte_p vcm p2 p2_b vdd vss tg wn=6 wp=12
xctep top_p bte_p sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xtesn bte_n v1n p1 p1_b vdd vss tg wn=6 wp=12
xtezn bte_n vcm p2 p2_b vdd vss tg wn=6 wp=12
xcten top_n bte_n sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107

* V2 coupling, sampled in phase 1 while V2 holds
xv2sp bv2_p v2p p1 p1_b vdd vss tg wn=6 wp=12
xv2zp bv2_p vcm p2 p2_b vdd vss tg wn=6 wp=12
xcv2p top_p bv2_p sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xv2sn bv2_n v2n p1 p1_b vdd vss tg wn=6 wp=12
xv2zn bv2_n vcm p2 p2_b vdd vss tg wn=6 wp=12
xcv2n top_n bv2_n sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107

* wire loads as in integ1 (from integ2's extraction): MIM bottom plates (2% of C) and wiring
cpbinp bin_p vss 50f
cpbinn bin_n vss 50f
cpbtep bte_p vss 30f
cpbten bte_n vss 30f
cpbv2p bv2_p vss 30f
cpbv2n bv2_n vss 30f
cptopp top_p vss 20f
cptopn top_n vss 20f
cpsp sp vss 15f
cpsn sn vss 15f
* the OTA and CMFB carry none of their own: 155 fF of Miller and sense bottom plates and wiring
* on each output, as in integ1, plus 2% of the 6.87 pF integrating capacitor
cpv1p v1p vss 290f
cpv1n v1n vss 290f
cptp trimp vss 20f
cptn trimn vss 20f
cpcmfb cmfb vss 10f
.ends c5i1
