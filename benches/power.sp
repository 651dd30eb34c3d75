power: supply power with the clock running and no signal
.param ain=0 fin=1k ain2=0 fin2=12k ripple=0 fripple=1k vstart={vdd} tramp=1u release=10u tsupply=1 vdd2={vdd}
.param b4=1 b3=0 b2=0 b1=0 b0=0 tcode=1 c4={b4} c3={b3} c2={b2} c1={b1} c0={b0}
.include $ROOT/benches/ladder_fixture_cells.spice
.save v(vdd) v(vref) i(vramp) i(vclean)
.control
tran 100n 0.278125m 0 500n
* over 13 whole clock periods, from 11 periods after the integrators' release (at 11 periods); the
* reference current is counted as supply power too
let draw = -v(vdd) * i(vramp) - v(vref) * i(vclean)
meas tran power_w avg draw from=171.875u to=273.4375u
let power = power_w * 1e3
echo "power_mw = $&power"
.endc
.end
