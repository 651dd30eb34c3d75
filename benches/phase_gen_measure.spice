* non-overlap, early-to-late lead and edges of the eight phase lines, by their names at the top
* level; the including deck runs tran and sets fall_at and rise_at just before the edges it reads
.control
let supply = vecmax(v(vdd))
let half = supply/2

* edges of every output in both windows; each time starts at -1 s, which a failed measure leaves
foreach name p1e_fall_fall p1e_b_rise_fall p1_fall_fall p1_b_rise_fall p2e_rise_fall p2e_b_fall_fall p2_rise_fall p2_b_fall_fall p2e_fall_rise p2e_b_rise_rise p2_fall_rise p2_b_rise_rise p1e_rise_rise p1e_b_fall_rise p1_rise_rise p1_b_fall_rise
  let $name = -1
end
meas tran p1e_fall_fall when v(p1e)=$&half fall=1 td=$&fall_at
meas tran p1e_b_rise_fall when v(p1e_b)=$&half rise=1 td=$&fall_at
meas tran p1_fall_fall when v(p1)=$&half fall=1 td=$&fall_at
meas tran p1_b_rise_fall when v(p1_b)=$&half rise=1 td=$&fall_at
meas tran p2e_rise_fall when v(p2e)=$&half rise=1 td=$&fall_at
meas tran p2e_b_fall_fall when v(p2e_b)=$&half fall=1 td=$&fall_at
meas tran p2_rise_fall when v(p2)=$&half rise=1 td=$&fall_at
meas tran p2_b_fall_fall when v(p2_b)=$&half fall=1 td=$&fall_at
meas tran p2e_fall_rise when v(p2e)=$&half fall=1 td=$&rise_at
meas tran p2e_b_rise_rise when v(p2e_b)=$&half rise=1 td=$&rise_at
meas tran p2_fall_rise when v(p2)=$&half fall=1 td=$&rise_at
meas tran p2_b_rise_rise when v(p2_b)=$&half rise=1 td=$&rise_at
meas tran p1e_rise_rise when v(p1e)=$&half rise=1 td=$&rise_at
meas tran p1e_b_fall_rise when v(p1e_b)=$&half fall=1 td=$&rise_at
meas tran p1_rise_rise when v(p1)=$&half rise=1 td=$&rise_at
meas tran p1_b_fall_rise when v(p1_b)=$&half fall=1 td=$&rise_at

* edges that no measure found; any one of them fails every row below
let missing = 0
foreach name p1e_fall_fall p1e_b_rise_fall p1_fall_fall p1_b_rise_fall p2e_rise_fall p2e_b_fall_fall p2_rise_fall p2_b_fall_fall p2e_fall_rise p2e_b_rise_rise p2_fall_rise p2_b_rise_rise p1e_rise_rise p1e_b_fall_rise p1_rise_rise p1_b_fall_rise
  if $name < 0
    let missing = missing + 1
  end
end

* gaps: every on edge of the new phase against every off edge of the old one
let gap_min = 1
let gap_max = -1
foreach on p2e_rise_fall p2e_b_fall_fall p2_rise_fall p2_b_fall_fall
  foreach off p1e_fall_fall p1e_b_rise_fall p1_fall_fall p1_b_rise_fall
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
    let gap = $on - $off
    if gap < gap_min
      let gap_min = gap
    end
    if gap > gap_max
      let gap_max = gap
    end
  end
end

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
let lead_min = vecmin(leads)
let rise_lead_min = vecmin(rise_leads)

* 10 to 90% edges of every output, first phase-1 to phase-2 window; a failed measure gives 1 s
let low = 0.1*supply
let high = 0.9*supply
let edge_max = 0
foreach node p1e p1e_b p1 p1_b p2e p2e_b p2 p2_b
  meas tran tr_$node trig v($node) val=$&low rise=1 td=$&fall_at targ v($node) val=$&high rise=1 td=$&fall_at
  meas tran tf_$node trig v($node) val=$&high fall=1 td=$&fall_at targ v($node) val=$&low fall=1 td=$&fall_at
  foreach name tr_$node tf_$node
    let edge = 1
    let edge = $name
    if edge > edge_max
      let edge_max = edge
    end
  end
end

* a missing edge puts every figure past its row's bound: gaps -1 and 1 s, leads -1 s, edges 1 s
if missing > 0
  echo "phase_gen_measure: $&missing edges not found"
  let gap_min = -1
  let gap_max = 1
  let lead_min = -1
  let rise_lead_min = -1
  let edge_max = 1
end
let gap_min = gap_min / 1n
let gap_max = gap_max / 1n
let lead_min = lead_min / 1n
let rise_lead_min = rise_lead_min / 1n
let edge_max = edge_max / 1n

echo "phase_gap_min_ns = $&gap_min"
echo "phase_gap_max_ns = $&gap_max"
echo "phase_lead_min_ns = $&lead_min"
echo "phase_rise_lead_min_ns = $&rise_lead_min"
echo "phase_edge_max_ns = $&edge_max"
.endc
