* differential input around vcm, 100 ohm source per side, as two tones: ain at fin and ain2 at fin2
* (V per side); the passband deck reads its stopband point from the second tone in the same record
vinp inpsrc inpmid dc 0.9 sin(0.9 {ain} {fin})
vinn innsrc innmid dc 0.9 sin(0.9 {-ain} {fin})
vinp2 inpmid 0 dc 0 sin(0 {ain2} {fin2})
vinn2 innmid 0 dc 0 sin(0 {-ain2} {fin2})
rinp inpsrc inp 100
rinn innsrc inn 100
