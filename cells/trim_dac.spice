* binary-weighted differential trim current, cascoded sinks steered to tp or tn

* Iu is the unit current. The reference diode is scaled by 5 uA / Iu, so changing iu
* rescales every bit at the same unit density. 62 nA gives 1.5 mV a code at the filter
* output with the last OTA's gm1 of 83 uS (sizing/trim_dac.py).
.subckt trim_dac vdd vss ibt t4 t3 t2 t1 t0 tp tn iu=62n

* reference: the bias cell sources 5 uA into this diode (unit density, 1/16 per unit)
.param wref={5u/iu} fingers={max(1, floor(5u/iu+0.5))}
* fingers of about 1 um, so the narrow-width effect equals the units'
xref ibt ibt vss vss sky130_fd_pr__nfet_01v8 w={wref} l=16 nf={fingers} ad={wref*0.29} as={wref*0.29} pd={2*(wref+0.29)} ps={2*(wref+0.29)}
cref ibt vss 5f

* cascode gate: 4 Iu mirrored through a PMOS pair into a narrow long diode, which
* sits about 0.25 V above the cascodes' own Vgs and so sets the sinks' Vds
xcb pb ibt vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xpb0 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xpb1 vbc pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xcd vbc vbc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
cvbc vbc vss 5f

* Unit sinks are 1/16: long for matching, gm/ID about 13 (sizing/trim_dac.py). Bit k is one
* instance of the unit with m = mult = 2^k. m multiplies the current by 2^k in one device
* evaluation, and the kit divides its mismatch sigma by sqrt(l w mult), so the bit draws once with
* the spread of 2^k separate units. The kit shifts the threshold at ss and ff by the finger width,
* which stays the unit's 1 um, so every weight moves with its unit (one device of 2^k fingers did
* not: it spread the weights by up to 20% at ss and ff). The layout draws 2^k separate units a bit.
* Cascodes are one device a bit, 4/1 per unit of weight, so every bit runs at one density.
* Their own width-binned shift only moves the sinks' Vds, and at 4 um a unit it holds every
* weight within 0.01% at tt, ss_cold and ff_hot. The wide cascodes also sit deeper in weak
* inversion, which lifts the sinks' Vds to about 0.25 V at ss_cold.
* A bit steers through an NMOS to tp and a low-threshold PMOS to tn, both gated by its code line,
* so ladder_ctrl's register drives the switches directly and the path needs no inverters. The NMOS
* (1/0.5) passes its bit as a follower, c at vdd less its Vgs. The PMOS has only tn, about 0.86 V
* at ss_cold, as its Vsg, and is 4/0.35 so that it passes the top bit in triode through the dips of
* tn while the OTA transfers (1/0.5 lost the bit there, and psrr at code 0 fell to 55 dB). An off
* switch sees its gate 0.7 V or more beyond its source, so its leakage is far below a unit.

* bit 4
xs4 a4 ibt vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=16 mult=16 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xc4 c4 vbc a4 vss sky130_fd_pr__nfet_01v8 w=64 l=1 ad={64*0.29} as={64*0.29} pd={2*(64+0.29)} ps={2*(64+0.29)}
xwp4 tp t4 c4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xwn4 c4 t4 tn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}

* bit 3
xs3 a3 ibt vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=8 mult=8 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xc3 c3 vbc a3 vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad={32*0.29} as={32*0.29} pd={2*(32+0.29)} ps={2*(32+0.29)}
xwp3 tp t3 c3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xwn3 c3 t3 tn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}

* bit 2
xs2 a2 ibt vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=4 mult=4 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xc2 c2 vbc a2 vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}
xwp2 tp t2 c2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xwn2 c2 t2 tn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}

* bit 1
xs1 a1 ibt vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=2 mult=2 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xc1 c1 vbc a1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
xwp1 tp t1 c1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xwn1 c1 t1 tn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}

* bit 0
xs0 a0 ibt vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xc0 c0 vbc a0 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xwp0 tp t0 c0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xwn0 c0 t0 tn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}

* Dummy unit, always to tn, so that code 16 is balanced. Its cascode goes straight to tn, because a
* switch held on would drop only tens of microvolts.
xsd ad ibt vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xcdm tn vbc ad vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}

* Common-mode return. The sinks always take 32 Iu from tp and tn together, which would
* otherwise come from the last OTA's loads and lift its output common mode by about 20 mV.
* Two cascoded 16 Iu PMOS sources give it back, mirrored from a 4 Iu reference in the
* same wide-swing stack, so the bottom devices of both sides sit at equal Vsd.
* Their gates are diodes to vdd, so ripple on vdd leaves every Vsg unchanged.

* return cascode gate: 4 Iu into a narrow long lvt diode, about 0.2 V above the cascodes' Vsg
xqs qa ibt vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=4 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xqc pcr vbc qa vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xqd pcr pcr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
cpcr pcr vss 5f

* Return reference: 4 units and a cascode of the bits' density, so the 32 Iu returned track the
* 32 units sunk at every corner (one 4-finger device was 4 to 5% off at ss and ff). The units are
* one instance with m = mult = 4, as the bits are.
xrs ra ibt vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=4 mult=4 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xrsc rg vbc ra vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}
xrb rm rg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xrbc rg pcr rm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
crg rg vss 5f

* 16 Iu into each of tp and tn: four units of the reference stack a side, each stack device one
* instance with m = mult = 4, so its width bin and its mismatch are those of four separate copies
xrp rp rg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=4 mult=4 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xrpc tp pcr rp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=4 mult=4 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xrn rn rg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=4 mult=4 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xrnc tn pcr rn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=4 mult=4 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
.ends trim_dac
