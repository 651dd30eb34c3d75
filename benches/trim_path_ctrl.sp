trim_path_ctrl: trim_path.sp with the code entering at ladder_ctrl's trim pins, registered, into the DAC
* ladder_ctrl is cosimulated (d_cosim) and drives the DAC's input inverters, as in ladder3.
* The OTA sits as in integ3 under reset: each output is tied back to the opposite input
* through the reset switches, so the differential output is its input-referred offset.
* That offset reaches the filter output with a gain of 1.0 (gain below).
.param iu=62n bump=0.05
.include $ROOT/benches/ladder_ctrl_cosim.spice
.param period=7.8125u slot={6*period} lead={16*period} tr=10n
.param tstop={lead + 32*slot}

* The CMFB takes about 12 periods to forget the operating point, so code 0 is held
* for 16 periods before its slot.

* supply, +50 mV from 3 to 6 periods into the slots of codes 0 and 31
vsup vdd 0 pwl(0 {vdd}
+ {lead+3*period} {vdd} {lead+3*period+1u} {vdd+bump} {lead+slot} {vdd+bump} {lead+slot+1u} {vdd}
+ {lead+31*slot+3*period} {vdd} {lead+31*slot+3*period+1u} {vdd+bump} {tstop} {vdd+bump})

* reference current from the codec's clean rail
vclean vref 0 1.8
iiref vref iref 10u
cpiref iref 0 1p

* analog ground, 100 ohm source
vcmsrc vcmbuf 0 0.9
rcm vcmbuf vcm 100

* non-overlapping phases, high level following vdd, through 1 kohm
vp1u p1u 0 pulse(0 1 20n 5n 5n 3.85u {period})
vp2u p2u 0 pulse(0 1 {period/2+20n} 5n 5n 3.85u {period})
bp1 p1src 0 v = v(vdd) * v(p1u)
bp1b p1bsrc 0 v = v(vdd) * (1 - v(p1u))
bp2 p2src 0 v = v(vdd) * v(p2u)
bp2b p2bsrc 0 v = v(vdd) * (1 - v(p2u))
rp1 p1src p1 1k
rp1b p1bsrc p1_b 1k
rp2 p2src p2 1k
rp2b p2bsrc p2_b 1k

* reset held asserted
brst rstsrc 0 v = v(vdd)
rrst rstsrc rst 1k
rrstb rst_b 0 1k

* Clock and reset of the logic as in the whole-filter fixture. The OTA keeps the reset held above,
* so int_rst is left open.
vclku clku 0 pulse(0 1 0 2n 2n 3.9043u {period})
bclk clksrc 0 v = v(vdd) * v(clku)
rclk clksrc clk 1k
vrstu rstu 0 pwl(0 0 10u 0 10.002u 1)
bctrlrst ctrlrstsrc 0 v = v(vdd) * v(rstu)
rctrlrst ctrlrstsrc rst_n 1k

* Code counts up one step a slot, offset binary, bits following vdd through 1 kohm. Each code is
* presented half a period before its slot, so the register takes it on the clock edge where
* trim_path.sp changes the DAC's bits. Until the reset is released the register reads 16, then 0.
vb4u b4u 0 pulse(0 1 {lead+16*slot-period/2} {tr} {tr} {16*slot-tr} {32*slot})
vb3u b3u 0 pulse(0 1 {lead+8*slot-period/2} {tr} {tr} {8*slot-tr} {16*slot})
vb2u b2u 0 pulse(0 1 {lead+4*slot-period/2} {tr} {tr} {4*slot-tr} {8*slot})
vb1u b1u 0 pulse(0 1 {lead+2*slot-period/2} {tr} {tr} {2*slot-tr} {4*slot})
vb0u b0u 0 pulse(0 1 {lead+slot-period/2} {tr} {tr} {slot-tr} {2*slot})
bb4 b4src 0 v = v(vdd) * v(b4u)
bb3 b3src 0 v = v(vdd) * v(b3u)
bb2 b2src 0 v = v(vdd) * v(b2u)
bb1 b1src 0 v = v(vdd) * v(b1u)
bb0 b0src 0 v = v(vdd) * v(b0u)
rb4 b4src trim4 1k
rb3 b3src trim3 1k
rb2 b2src trim2 1k
rb1 b1src trim1 1k
rb0 b0src trim0 1k

* register, and the trim lines of ladder3
xctrl vdd 0 clk rst_n trim4 trim3 trim2 trim1 trim0 int_rst t4 t3 t2 t1 t0 ladder_ctrl
cwt4 t4 0 10f
cwt3 t3 0 10f
cwt2 t2 0 10f
cwt1 t1 0 10f
cwt0 t0 0 10f

* bias, trim DAC and the last OTA with its CMFB, wired as in ladder3 and integ3
xbias vdd 0 iref ib1 ib2 ib3 ibt bias
xtrim vdd 0 ibt t4 t3 t2 t1 t0 tp tn trim_dac iu={iu}
xota vdd 0 sn sp v3p v3n cmfb vbcm ib3 tp tn ota
xcm vdd 0 v3p v3n vcm vbcm cmfb p1 p1_b p2 p2_b cmfb
xrstp sp v3p rst rst_b vdd 0 tg wn=4 wp=8
xrstn sn v3n rst rst_b vdd 0 tg wn=4 wp=8

* the other two OTAs' bias inputs, at an OTA's diode voltage
xdio1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=7 l=2 ad={7*0.29} as={7*0.29} pd={2*(7+0.29)} ps={2*(7+0.29)}
xdio2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=7 l=2 ad={7*0.29} as={7*0.29} pd={2*(7+0.29)} ps={2*(7+0.29)}

* integ3 loads in reset: output wiring and the next stage, summing-node wiring
cpv3p v3p 0 320f
cpv3n v3n 0 320f
cnextp v3p 0 2p
cnextn v3n 0 2p
cpsp sp 0 15f
cpsn sn 0 15f

.include $ROOT/benches/trim_path_measure.spice
.end
