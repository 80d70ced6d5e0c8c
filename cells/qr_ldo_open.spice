.subckt qr_ldo_open VDD VSS VREF OUT FBO FBI
xrcf VREF REFF VSS qr_rcf
xcore VDD VSS REFF FBI GATE qr_core
xpass VDD GATE OUT qr_pass
xmiller OUT GATE VSS qr_miller
xfb OUT FBO VSS qr_fb

* estimated wire loads between blocks, the core's own wiring is extracted
xwgate GATE VSS cparasitic c=40f     ; route to the pass device and its 100 gate fingers
xwout OUT VSS cparasitic c=150f      ; pass drain bus to the load pin
xwfbo FBO VSS cparasitic c=15f
xwfbi FBI VSS cparasitic c=15f
xwreff REFF VSS cparasitic c=20f

.ends
