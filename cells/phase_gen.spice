* non-overlapping two-phase generator with early and late phases

.subckt pg_inv a y vdd vss wn=1 wp=2.5 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pg_inv

* Drivers and the clock buffer. Their NMOS are 0.18 um long: at 0.15 um the kit's model of these
* widths, on ff devices at -40 C, takes about nine times the Newton iterations after each edge, and
* the whole filter's transient five times its CPU time (doc/notes.md).
.subckt pg_drv a y vdd vss wn=1 wp=2.5
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.18 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pg_drv

.subckt pg_nor2 a b y vdd vss wn=1 wp=4
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa y a m vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb m b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pg_nor2

* one phase: NOR, gap delay, early taps, lead delay, late taps
* The feedback to the other NOR is the late true output itself, so the gap counts from
* the last phase signal to turn off.
.subckt pg_phase vdd vss enable_b other early early_b late late_b
* NOR 1/4: pull-up of two series PMOS, equal edges into the delay line
xnor enable_b other n vdd vss pg_nor2 wn=1 wp=4

* gap delay: four long-channel stages of 0.42/4 (sizing/phase_gen.py)
xg1 n g1 vdd vss pg_inv wn=0.42 wp=0.42 l=4
xg2 g1 g2 vdd vss pg_inv wn=0.42 wp=0.42 l=4
xg3 g2 g3 vdd vss pg_inv wn=0.42 wp=0.42 l=4
xg4 g3 g4 vdd vss pg_inv wn=0.42 wp=0.42 l=4
* wire on the delay nodes, about 20 um each
cg1 g1 vss 2f
cg2 g2 vss 2f
cg3 g3 vss 2f
cg4 g4 vss 2f

* early taps: the complement is one small stage ahead of the true signal
xs1 g4 s1 vdd vss pg_inv wn=0.42 wp=1
xs2 s1 s2 vdd vss pg_inv wn=0.42 wp=1
xep1 s2 ep vdd vss pg_drv wn=1 wp=2.5
xep2 ep early vdd vss pg_drv wn=4 wp=10
xeb1 s1 eb vdd vss pg_drv wn=1 wp=2.5
xeb2 eb early_b vdd vss pg_drv wn=4 wp=10

* lead delay: two more long-channel stages
xl1 s2 l1 vdd vss pg_inv wn=0.42 wp=0.42 l=4
xl2 l1 l2 vdd vss pg_inv wn=0.42 wp=0.42 l=4
cl1 l1 vss 2f
cl2 l2 vss 2f

* late taps
xt1 l2 t1 vdd vss pg_inv wn=0.42 wp=1
xt2 t1 t2 vdd vss pg_inv wn=0.42 wp=1
xlp1 t2 lp vdd vss pg_drv wn=1 wp=2.5
xlp2 lp late vdd vss pg_drv wn=4 wp=10
xlb1 t1 lb vdd vss pg_drv wn=1 wp=2.5
xlb2 lb late_b vdd vss pg_drv wn=4 wp=10
.ends pg_phase

.subckt phase_gen vdd vss clk p1e p1e_b p1 p1_b p2e p2e_b p2 p2_b
* clock input buffer
xck1 clk clk_b vdd vss pg_drv wn=1 wp=2.5
xck2 clk_b clk_d vdd vss pg_drv wn=1 wp=2.5

* phase 1 while clk is high, phase 2 while it is low
xph1 vdd vss clk_b p2 p1e p1e_b p1 p1_b pg_phase
xph2 vdd vss clk_d p1 p2e p2e_b p2 p2_b pg_phase
.ends phase_gen
