* Stand-in trim DAC of ideal current sinks, for testing the trim_dac bench's arithmetic
* Each bit's weight, the common-mode return and a supply coefficient are parameters, so a
* test can plant a wrong weight or a swapped pair and know the answer.
.subckt trim_dac vdd vss ibt t4 t3 t2 t1 t0 tp tn iu=68.4n w4=16 w3=8 w2=4 w1=2 w0=1 dummy=1
+ return=16 supply=0

* bits to tp when high, else to tn, and the dummy always to tn
btp tp vss i = {iu} * (1 + {supply}*(v(vdd) - 1.8)) * ({w4}*(v(t4) > 0.5*v(vdd)) + {w3}*(v(t3) > 0.5*v(vdd))
+ + {w2}*(v(t2) > 0.5*v(vdd)) + {w1}*(v(t1) > 0.5*v(vdd)) + {w0}*(v(t0) > 0.5*v(vdd)) - {return})
btn tn vss i = {iu} * (1 + {supply}*(v(vdd) - 1.8)) * ({w4}*(v(t4) <= 0.5*v(vdd)) + {w3}*(v(t3) <= 0.5*v(vdd))
+ + {w2}*(v(t2) <= 0.5*v(vdd)) + {w1}*(v(t1) <= 0.5*v(vdd)) + {w0}*(v(t0) <= 0.5*v(vdd)) + {dummy} - {return})

* the bench reads the top bit's sink node
va4 a4 vss 0.25
rbias ibt vss 100k
.ends trim_dac
