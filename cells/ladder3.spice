* ladder3: invox-ladder top level, third-order elliptic leapfrog lowpass
.subckt ladder3 vdd vss inp inn outp outn vcm iref clk rst_n trim4 trim3 trim2 trim1 trim0

* clocks, bias, trim
xpg vdd vss clk p1e p1e_b p1 p1_b p2e p2e_b p2 p2_b phase_gen
xbias vdd vss iref ib1 ib2 ib3 ibt bias
xtrim vdd vss ibt t4 t3 t2 t1 t0 tp tn trim_dac

* Integrator reset from ladder_ctrl. rst_b takes the PMOS gates of the six reset switches (48 um)
* and rst their NMOS gates (24 um), each driver an eighth of its load in gate width; the reset moves
* only at start-up, so its edges need no speed. int_rst sees 6 um of gate, well inside what a kit
* _1 flop drives. Mismatch is drawn in netlist order, so these four stand ahead of the ladder and
* the logic after it, which keeps the draws that the sign-off seeds gave the analog devices before
* the logic came in.
xrbn rst_b int_rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xrbp rst_b int_rst vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xrn rst rst_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xrp rst rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}

* the ladder
x1 vdd vss inp inn v1p v1n v2p v2n outp outn vcm ib1 p1e p1e_b p1 p1_b p2e p2e_b p2 p2_b rst rst_b integ1
x2 vdd vss v1p v1n v2p v2n outp outn vcm ib2 p1e p1e_b p1 p1_b p2e p2e_b p2 p2_b rst rst_b integ2
x3 vdd vss v1p v1n v2p v2n outp outn vcm ib3 tp tn p1e p1e_b p1 p1_b p2e p2e_b p2 p2_b rst rst_b integ3

* Control logic after the ladder, so that the analog devices keep their mismatch draws for a seed.
* Its registered code goes straight to the trim DAC's switches.
xctrl vdd vss clk rst_n trim4 trim3 trim2 trim1 trim0 int_rst t4 t3 t2 t1 t0 ladder_ctrl

* wiring of the phase and reset nets across the three integrators
cwp1 p1 vss 100f
cwp1b p1_b vss 100f
cwp1e p1e vss 100f
cwp1eb p1e_b vss 100f
cwp2 p2 vss 100f
cwp2b p2_b vss 100f
cwp2e p2e vss 100f
cwp2eb p2e_b vss 100f
cwrst rst vss 100f
cwrstb rst_b vss 100f

* trim lines from ladder_ctrl to the DAC, about 100 um each
cwt4 t4 vss 10f
cwt3 t3 vss 10f
cwt2 t2 vss 10f
cwt1 t1 vss 10f
cwt0 t0 vss 10f
.ends ladder3
