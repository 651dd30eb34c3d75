power of the fifth-order variant without its logic: supply power with the clock running and no signal
.param ain=0 fin=1k ain2=0 fin2=8k ripple=0 fripple=1k vstart={vdd} tramp=1u release=10u tsupply=1 vdd2={vdd}
.param b4=1 b3=0 b2=0 b1=0 b0=0 tcode=1 c4={b4} c3={b3} c2={b2} c1={b1} c0={b0}
.include $ROOT/benches/cheb5/fixture.spice
.save v(vdd) v(vref) i(vramp) i(vclean)
.control
tran 100n 1.84375m 0 500n
* over 13 whole clock periods from 212 periods after the integrators' release (at 11 periods); the
* reference current is counted as supply power too, and the cosimulated logic draws nothing
let draw = -v(vdd) * i(vramp) - v(vref) * i(vclean)
meas tran analog_w avg draw from=1.7421875m to=1.84375m
let analog = analog_w * 1e3
echo "analog_mw = $&analog"
.endc
.end
