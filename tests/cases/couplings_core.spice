* hand-written extraction with every net that the integ2 coupling bench reads
.subckt integ2 vdd vss v1p v1n v2p v2n v3p v3n vcm ib p1e p1e_b p1 p1_b p2e p2e_b p2 p2_b rst rst_b
Cw0 sp v2p 3f
Cw1 sp v2n 0.5f
Cw2 sn v2n 3f
Cw3 sn v2p 0.5f
Cw4 sp p2e_b 0.4f
Cw5 sn p2e_b 0.4f
Cw6 sp v1n 0.2f
Cw7 sn v1p 0.2f
Cw8 top_p vss 10f
Cw9 top_n vss 10f
Cw10 bv1_p vss 10f
Cw11 bv1_n vss 10f
Cw12 bv3_p vss 10f
Cw13 bv3_n vss 11.5f
Cw14 trimp vss 5f
Cw15 trimn vss 5f
Cw16 xota_czp vss 1f
Cw17 xota_czn vss 1f
Cw18 xcm_rtp vss 1f
Cw19 xcm_rtn vss 1f
Cw20 xcm_rbp vss 1f
Cw21 xcm_rbn vss 1f
Cw22 v3p vss 1f
Cw23 v3n vss 1f
Cw24 p1 vss 2f
Cw25 p1_b vss 2f
Cw26 p1e vss 2f
Cw27 p1e_b vss 2f
Cw28 p2 vss 2f
Cw29 p2_b vss 2f
Cw30 p2e vss 2f
Cw31 rst vss 2f
Cw32 rst_b vss 2f
Cw33 cmfb p1 0.3f
Cw34 vbcm p1e_b 0.45f
Cw35 vbcm rst_b 9f
Cw36 cmfb vss 40f
.ends integ2
