* switched-capacitor common-mode feedback
.subckt cmfb vdd vss outp outn vcm vbcm cmfb p1 p1_b p2 p2_b

* sense capacitors, 0.2 pF each; top plates on cmfb
xcs_p cmfb outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs_n cmfb outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* refresh capacitors, equal to the sense ones, so half the error is removed each period
xcr_p rtp rbp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcr_n rtn rbn sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* charged to vcm - vbcm on p1
xs1p rbp vcm p1 p1_b vdd vss tg wn=1 wp=2
xs2p rtp vbcm p1 p1_b vdd vss tg wn=1 wp=2
xs1n rbn vcm p1 p1_b vdd vss tg wn=1 wp=2
xs2n rtn vbcm p1 p1_b vdd vss tg wn=1 wp=2

* in parallel with the sense capacitors on p2
xs3p rbp outp p2 p2_b vdd vss tg wn=1 wp=2
xs4p rtp cmfb p2 p2_b vdd vss tg wn=1 wp=2
xs3n rbn outn p2 p2_b vdd vss tg wn=1 wp=2
xs4n rtn cmfb p2 p2_b vdd vss tg wn=1 wp=2
.ends cmfb
