* supply and references of a whole-filter fixture; set by the bench: ripple (V on vdd), fripple,
* vstart and tramp (supply ramp), vdd2 from tsupply on

* Looser than the default reltol and trtol on purpose. reltol 2e-3 against 1e-3 moved the 1 kHz gain
* by under 0.001 dB and psrr by under 0.7 dB, at 40% of the CPU time. trtol 14 takes 70% of the CPU
* time of 7; the cosimulated decks get it through xtrtol (ladder_ctrl_cosim.spice). The trapezoidal
* rule then rings by about 1 mV through the holds. Against trtol 1 the 1 kHz gain moved by 0.003 dB,
* THD by 2 dB and psrr at the code ends by up to 5 dB, and against 7 the trim offsets by 0.06 mV.
* Damping with xmu or gear reads psrr 9 dB too high, so it is not used here (doc/notes.md).
.options reltol=2e-3 trtol=14

* supply with its ripple
vramp vdd_dc 0 pwl(0 {vstart} {tramp} {vdd} {tsupply} {vdd} {tsupply+10u} {vdd2})
vripple vdd vdd_dc dc 0 sin(0 {ripple} {fripple})

* analog ground from the codec's reference buffer
vcmsrc vcmbuf 0 0.9
rcm vcmbuf vcm 100

* reference current into the macro, from the codec's clean rail
vclean vref 0 1.8
iiref vref iref 10u
cpiref iref 0 1p
