* hand-written extraction for the coupling reader: known couplings, values in both notations
.subckt integ2 vdd vss sp sn v2p v2n v1p v1n v3p v3n p2e
X0 sp v2p sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X1 sn v2n sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
Cw0 sp v2p 5.0e-15
Cw1 sp v2n 1e-15
Cw2 v2n sn 4f
Cw3 sn v2p 1.5f
Cw4 p2e sp 0.7f
Cw5 sn v1p 3e-16
Cw6 sp vdd 3f
Cw7 sn vdd 1f
Cw8 sp sn 2f
Cw9 v2p sp 5e-16
Cw10 v3n vss 1e-15
Cw11 v1n vss 1e-15
Cw12 v3p vss 1e-15
.ends integ2
