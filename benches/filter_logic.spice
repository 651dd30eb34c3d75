* logic pins of a whole-filter fixture and the next stage's load; set by the bench: release (s),
* trim code bits b4..b0 until tcode and c4..c0 after it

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
