phase_gen in the fifth-order variant: non-overlap, early-to-late lead and output edges, each phase
* line loaded by the switches, reset drivers and wires of ladder5 itself
.param ain=0 fin=1k ain2=0 fin2=8k ripple=0 fripple=1k vstart={vdd} tramp=1u release=10u tsupply=1 vdd2={vdd}
.param b4=1 b3=0 b2=0 b1=0 b0=0 tcode=1 c4={b4} c3={b3} c2={b2} c1={b1} c0={b0}
.include $ROOT/benches/cheb5/fixture.spice
.save v(vdd) v(clk) v(xdut.p1e) v(xdut.p1e_b) v(xdut.p1) v(xdut.p1_b) v(xdut.p2e) v(xdut.p2e_b) v(xdut.p2) v(xdut.p2_b)

.control
* The fixture's loose trtol and reltol let the simulator step over the edges (4.2 ns read at tt), so
* this deck goes back to the defaults with a 1 ns step limit. The edge it reads is still set by the
* step and overstates the true one (0.57 ns with a 0.25 ns limit). It reads the first period, whose
* edges follow a whole half-period of settled outputs, at half the CPU of the second.
.options reltol=1e-3 trtol=7
tran 0.1n 8u 0 1n
let supply = vecmax(v(vdd))
let half = supply/2

* first period: clk falls near 3.91 us (phase 1 to 2) and rises near 7.81 us (2 to 1)
let fall_at = 0.5*7.8125u - 50n
let rise_at = 7.8125u - 50n

* edges of every output in both windows
meas tran p1e_fall_fall when v(xdut.p1e)=$&half fall=1 td=$&fall_at
meas tran p1e_b_rise_fall when v(xdut.p1e_b)=$&half rise=1 td=$&fall_at
meas tran p1_fall_fall when v(xdut.p1)=$&half fall=1 td=$&fall_at
meas tran p1_b_rise_fall when v(xdut.p1_b)=$&half rise=1 td=$&fall_at
meas tran p2e_rise_fall when v(xdut.p2e)=$&half rise=1 td=$&fall_at
meas tran p2e_b_fall_fall when v(xdut.p2e_b)=$&half fall=1 td=$&fall_at
meas tran p2_rise_fall when v(xdut.p2)=$&half rise=1 td=$&fall_at
meas tran p2_b_fall_fall when v(xdut.p2_b)=$&half fall=1 td=$&fall_at
meas tran p2e_fall_rise when v(xdut.p2e)=$&half fall=1 td=$&rise_at
meas tran p2e_b_rise_rise when v(xdut.p2e_b)=$&half rise=1 td=$&rise_at
meas tran p2_fall_rise when v(xdut.p2)=$&half fall=1 td=$&rise_at
meas tran p2_b_rise_rise when v(xdut.p2_b)=$&half rise=1 td=$&rise_at
meas tran p1e_rise_rise when v(xdut.p1e)=$&half rise=1 td=$&rise_at
meas tran p1e_b_fall_rise when v(xdut.p1e_b)=$&half fall=1 td=$&rise_at
meas tran p1_rise_rise when v(xdut.p1)=$&half rise=1 td=$&rise_at
meas tran p1_b_fall_rise when v(xdut.p1_b)=$&half fall=1 td=$&rise_at

* gaps: every on edge of the new phase against every off edge of the old one
* gap is reset before each difference, so a failed measure gives -1 and fails the row
let gap_min = 1
let gap_max = -1
foreach on p2e_rise_fall p2e_b_fall_fall p2_rise_fall p2_b_fall_fall
  foreach off p1e_fall_fall p1e_b_rise_fall p1_fall_fall p1_b_rise_fall
    let gap = -1
    let gap = $on - $off
    if gap < gap_min
      let gap_min = gap
    end
    if gap > gap_max
      let gap_max = gap
    end
  end
end
foreach on p1e_rise_rise p1e_b_fall_rise p1_rise_rise p1_b_fall_rise
  foreach off p2e_fall_rise p2e_b_rise_rise p2_fall_rise p2_b_rise_rise
    let gap = -1
    let gap = $on - $off
    if gap < gap_min
      let gap_min = gap
    end
    if gap > gap_max
      let gap_max = gap
    end
  end
end
let gap_min = gap_min / 1n
let gap_max = gap_max / 1n

* early against late, at turn-off (lead) and at turn-on (must not be later)
let leads = vector(4)
let leads[0] = p1_fall_fall - p1e_fall_fall
let leads[1] = p1_b_rise_fall - p1e_b_rise_fall
let leads[2] = p2_fall_rise - p2e_fall_rise
let leads[3] = p2_b_rise_rise - p2e_b_rise_rise
let rise_leads = vector(4)
let rise_leads[0] = p1_rise_rise - p1e_rise_rise
let rise_leads[1] = p1_b_fall_rise - p1e_b_fall_rise
let rise_leads[2] = p2_rise_fall - p2e_rise_fall
let rise_leads[3] = p2_b_fall_fall - p2e_b_fall_fall
let lead_min = vecmin(leads) / 1n
let rise_lead_min = vecmin(rise_leads) / 1n

* 10 to 90% edges of every output, first phase-1 to phase-2 window; a failed measure gives 1 s
let low = 0.1*supply
let high = 0.9*supply
let edge_max = 0
foreach node p1e p1e_b p1 p1_b p2e p2e_b p2 p2_b
  meas tran tr_$node trig v(xdut.$node) val=$&low rise=1 td=$&fall_at targ v(xdut.$node) val=$&high rise=1 td=$&fall_at
  meas tran tf_$node trig v(xdut.$node) val=$&high fall=1 td=$&fall_at targ v(xdut.$node) val=$&low fall=1 td=$&fall_at
  foreach name tr_$node tf_$node
    let edge = 1
    let edge = $name
    if edge > edge_max
      let edge_max = edge
    end
  end
end
let edge_max = edge_max / 1n

echo "phase_gap_min_ns = $&gap_min"
echo "phase_gap_max_ns = $&gap_max"
echo "phase_lead_min_ns = $&lead_min"
echo "phase_rise_lead_min_ns = $&rise_lead_min"
echo "phase_edge_max_ns = $&edge_max"
.endc
.end
