* integ2 extracted: charge-transfer ratio Cu/CI2 from V1 to V2 over a few clock periods
.include $ROOT/cells/phase_gen.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/tg.spice

.param period=7.8125u vd=0.1

* supply, analog ground from the codec's reference buffer, reference current
vsup vdd 0 {vdd}
vcmsrc vcmbuf 0 0.9
rcm vcmbuf vcm 100
vclean vref 0 {vdd}
iiref vref iref 10u
cpiref iref 0 1p

* the bias tree; the outputs that feed the other two OTAs and the trim DAC end on diodes like theirs
xbias vdd 0 iref ib1 ib ib3 ibt bias
xd1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=7 l=2 ad={7*0.29} as={7*0.29} pd={2*(7+0.29)} ps={2*(7+0.29)}
xd3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=7 l=2 ad={7*0.29} as={7*0.29} pd={2*(7+0.29)} ps={2*(7+0.29)}
xdt ibt ibt 0 0 sky130_fd_pr__nfet_01v8 w=7 l=2 ad={7*0.29} as={7*0.29} pd={2*(7+0.29)} ps={2*(7+0.29)}

* clock and reset from the codec's logic on the same rail, through 1 kohm
vclku clku 0 pulse(0 1 0 2n 2n {period/2-2n} {period})
bclk clksrc 0 v = v(vdd) * v(clku)
rclk clksrc clk 1k
xpg vdd 0 clk p1e p1e_b p1 p1_b p2e p2e_b p2 p2_b phase_gen
vrstu rstu 0 pwl(0 0 {2.25*period} 0 {2.25*period+2n} 1)
brst rstsrc 0 v = v(vdd) * v(rstu)
rrst rstsrc rst_n 1k
xrin rst rst_n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xrip rst rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xrbn rst_b rst 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xrbp rst_b rst vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}

* V1 from integ1's output, +vd differential and then -vd, stepped in the middle of phase 1 while V1
* holds; V3 rests at vcm. 100 ohm per side stands for the neighbours' outputs.
vv1p v1psrc 0 pwl(0 {0.9+vd/2} {10.375*period} {0.9+vd/2} {10.375*period+10n} {0.9-vd/2})
vv1n v1nsrc 0 pwl(0 {0.9-vd/2} {10.375*period} {0.9-vd/2} {10.375*period+10n} {0.9+vd/2})
rv1p v1psrc v1p 100
rv1n v1nsrc v1n 100
rv3p vcmbuf v3p 100
rv3n vcmbuf v3n 100

xdut vdd 0 v1p v1n v2p v2n v3p v3n vcm ib p1e p1e_b p1 p1_b p2e p2e_b p2 p2_b rst rst_b integ2

* V2 feeds one unit branch each of integ1 and integ3, sampled in phase 1 while V2 holds
xs1p v2p b1p p1 p1_b vdd 0 tg wn=6 wp=12
xz1p b1p vcm p2 p2_b vdd 0 tg wn=6 wp=12
xc1p vcm b1p sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xs3p v2p b3p p1 p1_b vdd 0 tg wn=6 wp=12
xz3p b3p vcm p2 p2_b vdd 0 tg wn=6 wp=12
xc3p vcm b3p sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xs1n v2n b1n p1 p1_b vdd 0 tg wn=6 wp=12
xz1n b1n vcm p2 p2_b vdd 0 tg wn=6 wp=12
xc1n vcm b1n sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107
xs3n v2n b3n p1 p1_b vdd 0 tg wn=6 wp=12
xz3n b3n vcm p2 p2_b vdd 0 tg wn=6 wp=12
xc3n vcm b3n sky130_fd_pr__cap_mim_m3_1 w=22.2107 l=22.2107

.save v(v2p) v(v2n) v(v1p) v(v1n)

.control
tran 10n 145u
* V2 is sampled in phase 1, when it holds; six transfers of each sign
let period = 7.8125e-6
let vd2 = v(v2p) - v(v2n)
let vd1 = v(v1p) - v(v1n)
let t_a = 4.125*period
let t_b = 10.125*period
let t_c = 12.125*period
let t_d = 18.125*period
meas tran v2_a find vd2 at=t_a
meas tran v2_b find vd2 at=t_b
meas tran v2_c find vd2 at=t_c
meas tran v2_d find vd2 at=t_d
meas tran v1_plus find vd1 at=t_b
meas tran v1_minus find vd1 at=t_d
* the two signs together cancel the OTA's offset and the charge that the switches inject
let ratio = ((v2_b - v2_a) - (v2_d - v2_c)) / (6 * (v1_plus - v1_minus))
let error = (ratio * 6.0456 - 1) * 100
echo "cu_ci2 = $&ratio"
echo "ratio_error_pct = $&error"
.endc
.end
