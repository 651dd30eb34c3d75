psrr_code0: 50 mV at 1 kHz on vdd at trim code 0
* One transient a deck: the cosimulated ladder_ctrl can't be rerun after a reset in the same ngspice.
.param ain=0 fin=1k ain2=0 fin2=12k ripple=0.05 fripple=1k vstart={vdd} tramp=1u release=10u tsupply=1 vdd2={vdd}
.param b4=0 b3=0 b2=0 b1=0 b0=0 tcode=1 c4=0 c3=0 c2=0 c1=0 c0=0
.include $ROOT/benches/ladder_fixture.spice
.save v(vdd) v(outp) v(outn)
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 100n 1.878125m 0 500n
wrdata wave.txt v(vdd) v(outp) v(outn)
.endc
.end
