phase_gen in the fifth-order variant: non-overlap, early-to-late lead and output edges, each phase
* line loaded by the switches, reset drivers and wires of ladder5 itself
.param ain=0 fin=1k ain2=0 fin2=8k ripple=0 fripple=1k vstart={vdd} tramp=1u release=10u tsupply=1 vdd2={vdd}
.param b4=1 b3=0 b2=0 b1=0 b0=0 tcode=1 c4={b4} c3={b3} c2={b2} c1={b1} c0={b0}
.include $ROOT/benches/cheb5/fixture.spice
.save v(vdd) v(clk) v(xdut.p1e) v(xdut.p1e_b) v(xdut.p1) v(xdut.p1_b) v(xdut.p2e) v(xdut.p2e_b) v(xdut.p2) v(xdut.p2_b)

.control
* The fixture's tolerances hold here too (ngspice takes xtrtol 14 for a deck with XSPICE devices),
* so the step limit sets the edges: 5 ns read 4.2 ns at tt, 1 ns reads 1.4 ns and 0.25 ns 0.57 ns.
* The reading overstates the edge. The deck reads the first period, whose edges follow a whole
* half-period of settled outputs, at half the CPU of the second.
tran 0.1n 8u 0 1n

* first period: clk falls near 3.91 us (phase 1 to 2) and rises near 7.81 us (2 to 1)
let fall_at = 0.5*7.8125u - 50n
let rise_at = 7.8125u - 50n

* the measurement reads the phase lines by their top-level names
let p1e = v(xdut.p1e)
let p1e_b = v(xdut.p1e_b)
let p1 = v(xdut.p1)
let p1_b = v(xdut.p1_b)
let p2e = v(xdut.p2e)
let p2e_b = v(xdut.p2e_b)
let p2 = v(xdut.p2)
let p2_b = v(xdut.p2_b)
.endc
.include $ROOT/benches/phase_gen_measure.spice
.end
