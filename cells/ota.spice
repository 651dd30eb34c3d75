* fully differential two-stage Miller OTA, NMOS input
.subckt ota vdd vss inp inn outp outn cmfb vbcm ibias tp tn

* Every current ratio below is set by devices of one length and of 7 um or more, so that both
* sides of a ratio fall in the same width bin of the kit and move together at ss and ff.

* input pair, w*l = 48 um2 for offset and flicker
xin_p tp inp tail vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad={24*0.29} as={24*0.29} pd={2*(24+0.29)} ps={2*(24+0.29)}
xin_n tn inn tail vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad={24*0.29} as={24*0.29} pd={2*(24+0.29)} ps={2*(24+0.29)}

* tail, 8/3 of ibias, in weak inversion for a Vdsat under 0.1 V
xtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=18.67 l=2 ad={18.67*0.29} as={18.67*0.29} pd={2*(18.67+0.29)} ps={2*(18.67+0.29)}
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 ad={7*0.29} as={7*0.29} pd={2*(7+0.29)} ps={2*(7+0.29)}

* first-stage loads, long regular devices for matching
xload_p tp pg vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad={12*0.29} as={12*0.29} pd={2*(12+0.29)} ps={2*(12+0.29)}
xload_n tn pg vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad={12*0.29} as={12*0.29} pd={2*(12+0.29)} ps={2*(12+0.29)}

* first-stage common mode
* Replicas of the drivers sum the current that tp and tn would set in the second stage.
* Their mirror sets the load gates, so the loads supply the pair and any trim current while the drivers run at 5 times the replica current.
xcms_p vbcm tp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}
xcms_n vbcm tn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}
* The replica diode carries 2/5 of one driver's current and is the CMFB's reference vbcm, so the
* output common mode sits at vcm whatever the corner. It is 16/38 of a sink rather than 2/5, so it
* runs at 5% less current per width. That offsets the drivers' lower Vsd and the sinks' higher Vds,
* and the sinks then need the diode's own gate voltage. At equal density the outputs sit 3 mV lower.
xcmx vbcm vbcm vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}
xcmi pg vbcm vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
xpg pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad={12*0.29} as={12*0.29} pd={2*(12+0.29)} ps={2*(12+0.29)}

* second stage, lvt drivers at gm/ID 12
xdrv_p outp tp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=1 ad={50*0.29} as={50*0.29} pd={2*(50+0.29)} ps={2*(50+0.29)}
xdrv_n outn tn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=1 ad={50*0.29} as={50*0.29} pd={2*(50+0.29)} ps={2*(50+0.29)}

* sinks, driven by the common-mode feedback, 2.375 times the replica diode
xsink_p outp cmfb vss vss sky130_fd_pr__nfet_01v8 w=38 l=2 ad={38*0.29} as={38*0.29} pd={2*(38+0.29)} ps={2*(38+0.29)}
xsink_n outn cmfb vss vss sky130_fd_pr__nfet_01v8 w=38 l=2 ad={38*0.29} as={38*0.29} pd={2*(38+0.29)} ps={2*(38+0.29)}

* Miller compensation, 5.5 pF with a 10 kohm nulling resistor
xrz_p tp czp vss sky130_fd_pr__res_high_po_0p69 l=20
xrz_n tn czn vss sky130_fd_pr__res_high_po_0p69 l=20
xcc_p czp outp sky130_fd_pr__cap_mim_m3_1 w=52.4 l=52.4
xcc_n czn outn sky130_fd_pr__cap_mim_m3_1 w=52.4 l=52.4
.ends ota
