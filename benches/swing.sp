swing: 1 kHz alone, its level set by the sweep (ain, V per side)
.param ain=0.25 fin=1k ain2=0 fin2=12k ripple=0 fripple=1k vstart={vdd} tramp=1u release=10u tsupply=1 vdd2={vdd}
.param b4=1 b3=0 b2=0 b1=0 b0=0 tcode=1 c4={b4} c3={b3} c2={b2} c1={b1} c0={b0}
.include $ROOT/benches/ladder_fixture.spice
.save v(inp) v(inn) v(outp) v(outn)
.control
tran 100n 2.078125m 0 500n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(inp) v(inn) v(outp) v(outn)
.endc
.end
