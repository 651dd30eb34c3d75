* trim_dac: step of every code, balance at mid-scale, supply sensitivity at the ends

* 5 uA from the bias cell, modelled as a current source with 50 Mohm of output resistance
.param dv=0 dt=0
vsup vdd 0 {vdd+dv}
ibias vdd ibt 5u
rbias vdd ibt 50meg

* tp and tn stand in for the OTA first-stage PMOS loads: held at 1.1 V, and moved by dt
* together with the supply when the loads follow a vdd step
vtp tp 0 {1.1+dt}
vtn tn 0 {1.1+dt}

* code bits through 1 kohm, decoded from the swept code voltage
vcode code 0 0
bb4 s4 0 v = v(vdd) * (floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
bb3 s3 0 v = v(vdd) * (floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
bb2 s2 0 v = v(vdd) * (floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bb1 s1 0 v = v(vdd) * (floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bb0 s0 0 v = v(vdd) * (floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2))
r4 s4 t4 1k
r3 s3 t3 1k
r2 s2 t2 1k
r1 s1 t1 1k
r0 s0 t0 1k

xdut vdd 0 ibt t4 t3 t2 t1 t0 tp tn trim_dac

.control
* differential current sunk from tp minus tn, in nA, for every code
dc vcode 0 31 1
let diff = (i(vtn) - i(vtp)) / 1n

* signed steps, so a swapped bit or sign shows as a negative or doubled step
let steps = diff[1,31] - diff[0,30]
let step_min = vecmin(steps)
let step_max = vecmax(steps)
let mid = diff[16]
let full_scale = diff[31]
let sink_vds = v(xdut.a4)[31]

* each step against the mean step, and the net current into tp and tn that the last OTA's
* loads would have to carry
let mean_step = (diff[31] - diff[0]) / 31
let dnl = abs(steps / mean_step - 1) * 100
let dnl_worst = vecmax(dnl)
let common = abs(i(vtn) + i(vtp)) / 1n
let common_worst = vecmax(common)

echo "trim_step_min_na = $&step_min"
echo "trim_step_max_na = $&step_max"
echo "trim_mid_na = $&mid"
echo "trim_full_scale_na = $&full_scale"
echo "trim_sink_vds_v = $&sink_vds"
echo "trim_dnl_pct = $&dnl_worst"
echo "trim_cm_na = $&common_worst"

* +50 mV on vdd at codes 0 and 31, first with tp and tn held, then with them following.
* Each sweep makes a new plot, so the results are carried in shell variables.
dc vcode 0 31 31
let ends = (i(vtn) - i(vtp)) / 1n
let end_low = ends[0]
let end_high = ends[1]
set base_low = $&end_low
set base_high = $&end_high
alterparam dv = 0.05
reset
dc vcode 0 31 31
let ends = (i(vtn) - i(vtp)) / 1n
let end_low = ends[0]
let end_high = ends[1]
set held_low = $&end_low
set held_high = $&end_high
alterparam dt = 0.05
reset
dc vcode 0 31 31
let ends = (i(vtn) - i(vtp)) / 1n
let end_low = ends[0]
let end_high = ends[1]
let shift = vector(4)
let shift[0] = abs($held_low - $base_low)
let shift[1] = abs($held_high - $base_high)
let shift[2] = abs(end_low - $base_low)
let shift[3] = abs(end_high - $base_high)
let supply_worst = vecmax(shift)
echo "trim_supply_na = $&supply_worst"
.endc
.end
