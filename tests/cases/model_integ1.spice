* integ1 for the capacitor reader: each MIM of w = l = 9.85 um is 0.23 pF with model_header.spice
.subckt integ1 vdd vss inp inn v1p v1n v2p v2n v3p v3n vcm ib p1e p1e_b p1 p1_b p2e p2e_b p2 p2_b rst rst_b
xota vdd vss sn sp v1p v1n cmfb vbcm ib trimp trimn ota
xcip1 sp v1p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcip2 sp v1p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcin1 sn v1n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=2
xtgp top_p sp p1e p1e_b vdd vss tg wn=6 wp=12
xcinp top_p bin_p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn top_n bin_n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xctep top_p bte_p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcten top_n bte_n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcv2p top_p bv2_p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcv2n top_n bv2_n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xczp sp v3n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xczn sn v3p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
* own output adds 4 fF to CI on the p side, the opposite output takes 1 fF
cwown sp v1p 4f
cwopp sp v1n 1f
cpsp sp vss 15f
cpsn sn vss 17f
cptopp top_p vss 20f
cptopn top_n vss 20f
cpbinp bin_p vss 50f
cpbinn bin_n vss 50f
cpv1p v1p vss 300f
cpv1n v1n vss 300f
.ends integ1
