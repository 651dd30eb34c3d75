* supply, references, input and logic pins of a whole-filter fixture, with the next stage's load;
* set by the bench: ain (V per side), fin, ripple (V on vdd), fripple, vstart and tramp (supply ramp),
* vdd2 from tsupply on, release (s), trim code bits b4..b0 until tcode and c4..c0 after it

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

* differential input around vcm, 100 ohm source per side
vinp inpsrc 0 dc 0.9 sin(0.9 {ain} {fin})
vinn innsrc 0 dc 0.9 sin(0.9 {-ain} {fin})
rinp inpsrc inp 100
rinn innsrc inn 100

* logic inputs come from the codec's DSP on the same rail, so their high level follows vdd
vclku clku 0 pulse(0 1 0 2n 2n 3.9043u 7.8125u)
bclk clksrc 0 v = v(vdd) * v(clku)
rclk clksrc clk 1k
vrstu rstu 0 pwl(0 0 {release} 0 {release+2n} 1)
brst rstsrc 0 v = v(vdd) * v(rstu)
rrst rstsrc rst_n 1k
vt4u t4u 0 pwl(0 {b4} {tcode} {b4} {tcode+10n} {c4})
vt3u t3u 0 pwl(0 {b3} {tcode} {b3} {tcode+10n} {c3})
vt2u t2u 0 pwl(0 {b2} {tcode} {b2} {tcode+10n} {c2})
vt1u t1u 0 pwl(0 {b1} {tcode} {b1} {tcode+10n} {c1})
vt0u t0u 0 pwl(0 {b0} {tcode} {b0} {tcode+10n} {c0})
bt4 t4src 0 v = v(vdd) * v(t4u)
bt3 t3src 0 v = v(vdd) * v(t3u)
bt2 t2src 0 v = v(vdd) * v(t2u)
bt1 t1src 0 v = v(vdd) * v(t1u)
bt0 t0src 0 v = v(vdd) * v(t0u)
rt4 t4src trim4 1k
rt3 t3src trim3 1k
rt2 t2src trim2 1k
rt1 t1src trim1 1k
rt0 t0src trim0 1k

* next stage, 2 pF per side
cloadp outp 0 2p
cloadn outn 0 2p
