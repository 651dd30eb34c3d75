* bias tree of the fifth-order ladder from iref, five OTA outputs of bias's unit devices
.subckt bias5 vdd vss iref ib1 ib2 ib3 ib4 ib5 ibt

* Every ratio is a count of equal fingers, 1 uA each (NMOS 1.3/4 under 4.54/2 lvt, PMOS
* 6.24/4 under 16/2 lvt). The narrow-width and length errors are then the same on both
* sides of each mirror, which a 1.88/6.25 um pair did not give (2.6 uA instead of 3 at tt).

* The NMOS stacks are self-cascodes, where the wide lvt top device holds the bottom one
* saturated. The PMOS outputs follow vdd and have true cascodes on pcas. Their long
* devices keep ibt within 0.03% for 50 mV on vdd, because the trim correction scales with it.

* iref stack, 10 uA, 10 fingers
xnrefc iref iref nref vss sky130_fd_pr__nfet_01v8_lvt w=45.4 l=2 nf=10 ad={45.4*0.29} as={45.4*0.29} pd={2*(45.4+0.29)} ps={2*(45.4+0.29)}
xnref nref iref vss vss sky130_fd_pr__nfet_01v8 w=13 l=4 nf=10 ad={13*0.29} as={13*0.29} pd={2*(13+0.29)} ps={2*(13+0.29)}

* 3 uA into the PMOS reference
xnpc pgb iref nmid vss sky130_fd_pr__nfet_01v8_lvt w=13.62 l=2 nf=3 ad={13.62*0.29} as={13.62*0.29} pd={2*(13.62+0.29)} ps={2*(13.62+0.29)}
xnp nmid iref vss vss sky130_fd_pr__nfet_01v8 w=3.9 l=4 nf=3 ad={3.9*0.29} as={3.9*0.29} pd={2*(3.9+0.29)} ps={2*(3.9+0.29)}

* cascode gate: 1 uA into a narrow lvt diode, 0.25 V above the cascodes' own Vsg at tt
* and no less than 0.07 V of cascode margin at ff, 85 C
xncc pcas iref ncas vss sky130_fd_pr__nfet_01v8_lvt w=4.54 l=2 ad={4.54*0.29} as={4.54*0.29} pd={2*(4.54+0.29)} ps={2*(4.54+0.29)}
xnc ncas iref vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=4 ad={1.3*0.29} as={1.3*0.29} pd={2*(1.3+0.29)} ps={2*(1.3+0.29)}
xpcd pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=2 ad={0.6*0.29} as={0.6*0.29} pd={2*(0.6+0.29)} ps={2*(0.6+0.29)}
cw_pcas pcas vss 30f

* PMOS reference, lvt so pgb stays near 0.8 V at ss, -40 C, 1.62 V
xpref pref pgb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18.72 l=4 nf=3 ad={18.72*0.29} as={18.72*0.29} pd={2*(18.72+0.29)} ps={2*(18.72+0.29)}
xprefc pgb pcas pref vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=3 ad={48*0.29} as={48*0.29} pd={2*(48+0.29)} ps={2*(48+0.29)}
* pgb and pcas reach two more output pairs, so their wiring is longer than in bias
cw_pgb pgb vss 30f

* 3 uA to each OTA
xpib1 p1 pgb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18.72 l=4 nf=3 ad={18.72*0.29} as={18.72*0.29} pd={2*(18.72+0.29)} ps={2*(18.72+0.29)}
xpib1c ib1 pcas p1 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=3 ad={48*0.29} as={48*0.29} pd={2*(48+0.29)} ps={2*(48+0.29)}
xpib2 p2 pgb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18.72 l=4 nf=3 ad={18.72*0.29} as={18.72*0.29} pd={2*(18.72+0.29)} ps={2*(18.72+0.29)}
xpib2c ib2 pcas p2 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=3 ad={48*0.29} as={48*0.29} pd={2*(48+0.29)} ps={2*(48+0.29)}
xpib3 p3 pgb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18.72 l=4 nf=3 ad={18.72*0.29} as={18.72*0.29} pd={2*(18.72+0.29)} ps={2*(18.72+0.29)}
xpib3c ib3 pcas p3 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=3 ad={48*0.29} as={48*0.29} pd={2*(48+0.29)} ps={2*(48+0.29)}
xpib4 p4 pgb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18.72 l=4 nf=3 ad={18.72*0.29} as={18.72*0.29} pd={2*(18.72+0.29)} ps={2*(18.72+0.29)}
xpib4c ib4 pcas p4 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=3 ad={48*0.29} as={48*0.29} pd={2*(48+0.29)} ps={2*(48+0.29)}
xpib5 p5 pgb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18.72 l=4 nf=3 ad={18.72*0.29} as={18.72*0.29} pd={2*(18.72+0.29)} ps={2*(18.72+0.29)}
xpib5c ib5 pcas p5 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=3 ad={48*0.29} as={48*0.29} pd={2*(48+0.29)} ps={2*(48+0.29)}

* 5 uA to the trim DAC
xpibt pt pgb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=31.2 l=4 nf=5 ad={31.2*0.29} as={31.2*0.29} pd={2*(31.2+0.29)} ps={2*(31.2+0.29)}
xpibtc ibt pcas pt vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=5 ad={80*0.29} as={80*0.29} pd={2*(80+0.29)} ps={2*(80+0.29)}
.ends bias5
