* hand-written extraction for the coupling reader: a capacitor whose value is not a number
.subckt integ2 vdd vss sp sn v2p v2n
Cw0 sp v2p 5.0e-15
Cw1 sp v2n one femtofarad
.ends integ2
