startup: supply ramp from 0 in 10 us, rst_n released 10 us after it
.param ain=0 fin=1k ain2=0 fin2=12k ripple=0 fripple=1k vstart=0 tramp=10u release=20u tsupply=1 vdd2={vdd}
.param b4=1 b3=0 b2=0 b1=0 b0=0 tcode=1 c4={b4} c3={b3} c2={b2} c1={b1} c0={b0}
.include $ROOT/benches/ladder_fixture_cells.spice
.save v(vcm) v(outp) v(outn) v(xdut.x1.vbcm) v(xdut.x2.vbcm) v(xdut.x3.vbcm) v(xdut.ib1) v(xdut.ib2) v(xdut.ib3) v(vdd) v(rst_n) v(xdut.rst)
.control
tran 100n 1.2m 0 500n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(vcm) v(outp) v(outn) v(xdut.x1.vbcm) v(xdut.x2.vbcm) v(xdut.x3.vbcm) v(xdut.ib1) v(xdut.ib2) v(xdut.ib3) v(vdd) v(rst_n) v(xdut.rst)
.endc
.end
