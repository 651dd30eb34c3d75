* a flat integ2 in the form of an extraction: renumbered devices, hierarchical nets as xcm_rtp
.subckt integ2 vdd vss v1p v1n v2p v2n v3p v3n vcm ib p1e p1e_b p1 p1_b p2e p2e_b p2 p2_b rst rst_b
X0 trimp sn xota_tail vss sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=2
X1 trimn sp xota_tail vss sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=2
X2 trimp sn xota_tail vss sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=2
X3 trimn sp xota_tail vss sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=2
X4 v2p trimp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=14.5 pd=100.58 as=14.5 ps=100.58 w=50 l=1
X5 xcm_rtp p2 cmfb vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X6 top_p p2e sp vss sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.15
X7 top_p p2e_b sp vdd sky130_fd_pr__pfet_01v8_lvt ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=0.35
X8 trimp xota_czp vss sky130_fd_pr__res_high_po_0p69 l=20
X9 sp v2p sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
C0 sn vss 0.012f
.ends
