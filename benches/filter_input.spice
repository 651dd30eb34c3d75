* differential input around vcm, 100 ohm source per side; set by the bench: ain (V per side), fin
vinp inpsrc 0 dc 0.9 sin(0.9 {ain} {fin})
vinn innsrc 0 dc 0.9 sin(0.9 {-ain} {fin})
rinp inpsrc inp 100
rinn innsrc inn 100
