* code steps and supply shifts of the trim path benches, from the last OTA's differential output
* The including deck sets the slot timing of trim_path.sp: a lead of 16 periods, then 32 slots of 6.
.save v(v3p) v(v3n)
.control
tran 20n 1625u 0 50n
linearize v(v3p) v(v3n)
let out = v(v3p) - v(v3n)
let dt = time[1] - time[0]

* ngspice control cannot read .param, so the slot timing is repeated here
let per = 7.8125u
let slot = 6 * per
let lead = 16 * per
let gain = 1.0

* mean over the third period of each slot (nominal supply) and the sixth (bumped)
let level = vector(32)
let k = 0
while k < 32
  let first = floor((lead + k*slot + 2*per) / dt + 0.5)
  let last = floor((lead + k*slot + 3*per) / dt + 0.5) - 1
  let level[k] = mean(out[first, last])
  let k = k + 1
end
let first = floor((lead + 5*per) / dt + 0.5)
let last = floor((lead + 6*per) / dt + 0.5) - 1
let bumped_low = mean(out[first, last])
let first = floor((lead + 31*slot + 5*per) / dt + 0.5)
let last = floor((lead + 32*slot) / dt + 0.5) - 2
let bumped_high = mean(out[first, last])

* signed steps referred to the filter output, so a swapped bit or a wrong sign shows
let steps = (level[1,31] - level[0,30]) * 1e3 * gain
let step_min = vecmin(steps)
let step_max = vecmax(steps)
let mid = level[16] * 1e3 * gain
let supply = vector(2)
let supply[0] = abs(bumped_low - level[0]) * 1e6 * gain
let supply[1] = abs(bumped_high - level[31]) * 1e6 * gain
let supply_worst = vecmax(supply)
let low_mv = level[0] * 1e3
let high_mv = level[31] * 1e3
let shift_low = (bumped_low - level[0]) * 1e6 * gain
let shift_high = (bumped_high - level[31]) * 1e6 * gain
let levels_mv = level * 1e3
echo "info: levels_mv $&levels_mv"
echo "info: code 0 at $&low_mv mV, code 31 at $&high_mv mV, supply shifts $&shift_low and $&shift_high uV"
echo "trim_path_step_min_mv = $&step_min"
echo "trim_path_step_max_mv = $&step_max"
echo "trim_path_mid_mv = $&mid"
echo "trim_path_supply_uv = $&supply_worst"
.endc
