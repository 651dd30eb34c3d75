psrr20k: 50 mV at 20 kHz on vdd, inputs at vcm
.param ain=0 fin=1k ain2=0 fin2=12k ripple=0.05 fripple=20k vstart={vdd} tramp=1u release=10u tsupply=1 vdd2={vdd}
.param b4=1 b3=0 b2=0 b1=0 b0=0 tcode=1 c4={b4} c3={b3} c2={b2} c1={b1} c0={b0}
.include $ROOT/benches/ladder_fixture.spice
.save v(vdd) v(outp) v(outn)
.control
tran 100n 1.078125m 0 500n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(vdd) v(outp) v(outn)
.endc
.end
