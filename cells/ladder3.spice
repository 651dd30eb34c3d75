* ladder3: invox-ladder top level, third-order elliptic leapfrog lowpass
.subckt ladder3 vdd vss inp inn outp outn vcm iref clk rst_n trim4 trim3 trim2 trim1 trim0

* clocks, bias, trim
xpg vdd vss clk p1e p1e_b p1 p1_b p2e p2e_b p2 p2_b phase_gen
xbias vdd vss iref ib1 ib2 ib3 ibt bias
xtrim vdd vss ibt t4 t3 t2 t1 t0 tp tn trim_dac

* control logic: reset stretch and trim register, and the drivers of its outputs
xctrl vdd vss clk rst_n trim4 trim3 trim2 trim1 trim0 int_rst q4 q3 q2 q1 q0 ladder_ctrl
xbuf vdd vss int_rst q4 q3 q2 q1 q0 rst rst_b t4 t3 t2 t1 t0 ctrl_buf

* the ladder
x1 vdd vss inp inn v1p v1n v2p v2n outp outn vcm ib1 p1e p1e_b p1 p1_b p2e p2e_b p2 p2_b rst rst_b integ1
x2 vdd vss v1p v1n v2p v2n outp outn vcm ib2 p1e p1e_b p1 p1_b p2e p2e_b p2 p2_b rst rst_b integ2
x3 vdd vss v1p v1n v2p v2n outp outn vcm ib3 tp tn p1e p1e_b p1 p1_b p2e p2e_b p2 p2_b rst rst_b integ3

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
.ends ladder3
