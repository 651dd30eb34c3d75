psrr_code31: 50 mV at 1 kHz on vdd at trim code 31
* One transient a deck: the cosimulated ladder_ctrl can't be rerun after a reset in the same ngspice.
.param ain=0 fin=1k ain2=0 fin2=12k ripple=0.05 fripple=1k vstart={vdd} tramp=1u release=10u tsupply=1 vdd2={vdd}
.param b4=1 b3=1 b2=1 b1=1 b0=1 tcode=1 c4=1 c3=1 c2=1 c1=1 c0=1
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
