.subckt qr_ldo_open VDD VSS VREF EN OUT FBO FBI
xrcf VREF REFF VSS qr_rcf
xcore VDD VSS EN REFF FBI GATE qr_core
xpass VDD GATE OUT qr_pass
xmiller OUT GATE VSS qr_miller
xfb OUT FBO VSS qr_fb

* power-down: OUT pulled to VSS with EN low, so an unpowered load sits at 0 V
xeni enb EN VDD VDD sg13_hv_pmos w=1u l=0.45u
xenn enb EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xpdo OUT enb VSS VSS sg13_hv_nmos w=2u l=0.45u

* supply-good hold: the filter is held empty until the supply is good against the reference,
* so a power-up on a ramp of 10 us or longer is the filter's soft start. with REF at VSS the
* first stage lifts GATE itself, so GATE has no hold switch: a pmos there, its gate dragged low
* by gmin stepping, broke the operating point.
xpg VDD VSS EN VREF hold qr_pgood
* the filter resistor turns leakage into output error (7 mV a nanoampere), so the switch is long and narrow
xhr REFF hold VSS VSS sg13_hv_nmos w=0.5u l=4u

* estimated wire loads between blocks, the core's own wiring is extracted
xwgate GATE VSS cparasitic c=40f     ; route to the pass device and its 100 gate fingers
xwout OUT VSS cparasitic c=150f      ; pass drain bus to the load pin
xwfbo FBO VSS cparasitic c=15f
xwfbi FBI VSS cparasitic c=15f
xwreff REFF VSS cparasitic c=20f

.ends
