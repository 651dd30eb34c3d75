common_mode: output common mode of the three integrators against vcm, clock running, no signal
.param ain=0 fin=1k ain2=0 fin2=12k ripple=0 fripple=1k vstart={vdd} tramp=1u release=10u tsupply=1 vdd2={vdd}
.param b4=1 b3=0 b2=0 b1=0 b0=0 tcode=1 c4={b4} c3={b3} c2={b2} c1={b1} c0={b0}
.include $ROOT/benches/ladder_fixture.spice
.save v(vcm) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(outp) v(outn)
.control
* Gear integration here: under the trapezoidal rule the common mode of each hold rang from one period
* to the next by up to 5 mV at the 500 ns step, which this figure would read as error.
option method=gear
tran 100n 0.278125m 0 500n

* common-mode error of each integrator, in mV
let cm1 = ((v(xdut.v1p) + v(xdut.v1n)) / 2 - v(vcm)) * 1e3
let cm2 = ((v(xdut.v2p) + v(xdut.v2n)) / 2 - v(vcm)) * 1e3
let cm3 = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1e3

* Sampled 20 ns before each of the last 10 rising clock edges (the clock rises at k periods).
* value is set out of range before each measure, so a failed one fails the row.
let worst = 0
foreach n 1 2 3
  let sum = 0
  foreach k 26 27 28 29 30 31 32 33 34 35
    let instant = $k * 7.8125e-6 - 20e-9
    let value = 1e6
    meas tran e$n$k find cm$n at=instant
    let value = e$n$k
    let sum = sum + value
    if abs(value) > worst
      let worst = abs(value)
    end
  end
  let average = sum / 10
  echo "info: integrator $n common-mode error $&average mV on average"
end
echo "cm_error_max_mv = $&worst"
.endc
.end
