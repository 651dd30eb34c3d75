* integ2 in the form of an extraction for the capacitor reader: renumbered devices, wire capacitors
* as Cw lines and a bare .ends; each MIM of w = l = 9.85 um is 0.23 pF with model_header.spice
.subckt integ2 vdd vss v1p v1n v2p v2n v3p v3n vcm ib p1e p1e_b p1 p1_b p2e p2e_b p2 p2_b rst rst_b
X0 sp v2p sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X1 sp v2p sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X2 sn v2n sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X3 sn v2n sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X4 top_p bv1_p sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X5 top_n bv1_n sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X6 top_p bv3_p sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X7 top_n bv3_n sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X8 vss vss sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X9 xota_czp v2p sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X10 top_p p2e sp vss sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.15
Cw0 sp top_p 2e-15
Cw1 sp v2p 5e-15
Cw2 sn v2n 5e-15
Cw3 bv1_n sp 4e-16
Cw4 bv1_p sn 4e-16
Cw5 top_p v2p 6e-15
Cw6 top_n v2n 6e-15
Cw7 sn sp 9e-15
Cw8 sp vss 1.7e-14
Cw9 sn vss 1.7e-14
Cw10 top_p vss 2.6e-14
Cw11 top_n vss 2.6e-14
Cw12 v2p vss 1e-13
Cw13 v2n vss 1e-13
Cw14 v2n v2p 2e-15
.ends
