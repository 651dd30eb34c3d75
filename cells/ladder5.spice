* ladder5: fifth-order Chebyshev leapfrog lowpass, the same pins as ladder3
.subckt ladder5 vdd vss inp inn outp outn vcm iref clk rst_n trim4 trim3 trim2 trim1 trim0

* clocks, bias, trim
xpg vdd vss clk p1e p1e_b p1 p1_b p2e p2e_b p2 p2_b phase_gen
xbias vdd vss iref ib1 ib2 ib3 ib4 ib5 ibt bias5
xtrim vdd vss ibt t4 t3 t2 t1 t0 tp tn trim_dac

* Integrator reset from ladder_ctrl, sized as in ladder3 at an eighth of the load in gate width.
* rst_b takes the PMOS gates of ten reset switches (80 um) and rst their NMOS gates (40 um), and
* int_rst sees 10 um of gate, still well inside what a kit _1 flop drives.
xrbn rst_b int_rst vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad={3.4*0.29} as={3.4*0.29} pd={2*(3.4+0.29)} ps={2*(3.4+0.29)}
xrbp rst_b int_rst vdd vdd sky130_fd_pr__pfet_01v8 w=6.8 l=0.15 ad={6.8*0.29} as={6.8*0.29} pd={2*(6.8+0.29)} ps={2*(6.8+0.29)}
xrn rst rst_b vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad={1.7*0.29} as={1.7*0.29} pd={2*(1.7+0.29)} ps={2*(1.7+0.29)}
xrp rst rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad={3.4*0.29} as={3.4*0.29} pd={2*(3.4+0.29)} ps={2*(3.4+0.29)}

* the ladder: c5i24 is both inductor integrators
x1 vdd vss inp inn v1p v1n v2p v2n vcm ib1 p1e p1e_b p1 p1_b p2e p2e_b p2 p2_b rst rst_b c5i1
x2 vdd vss v1p v1n v2p v2n v3p v3n vcm ib2 p1e p1e_b p1 p1_b p2e p2e_b p2 p2_b rst rst_b c5i24
x3 vdd vss v2p v2n v3p v3n v4p v4n vcm ib3 p1e p1e_b p1 p1_b p2e p2e_b p2 p2_b rst rst_b c5i3
x4 vdd vss v3p v3n v4p v4n outp outn vcm ib4 p1e p1e_b p1 p1_b p2e p2e_b p2 p2_b rst rst_b c5i24
x5 vdd vss v4p v4n outp outn vcm ib5 tp tn p1e p1e_b p1 p1_b p2e p2e_b p2 p2_b rst rst_b c5i5

* control logic after the ladder, so that the analog devices draw their mismatch first
xctrl vdd vss clk rst_n trim4 trim3 trim2 trim1 trim0 int_rst t4 t3 t2 t1 t0 ladder_ctrl

* wiring of the phase and reset nets across the five integrators, 5/3 of ladder3's
cwp1 p1 vss 170f
cwp1b p1_b vss 170f
cwp1e p1e vss 170f
cwp1eb p1e_b vss 170f
cwp2 p2 vss 170f
cwp2b p2_b vss 170f
cwp2e p2e vss 170f
cwp2eb p2e_b vss 170f
cwrst rst vss 170f
cwrstb rst_b vss 170f

* trim lines from ladder_ctrl to the DAC, about 100 um each
cwt4 t4 vss 10f
cwt3 t3 vss 10f
cwt2 t2 vss 10f
cwt1 t1 vss 10f
cwt0 t0 vss 10f
.ends ladder5
