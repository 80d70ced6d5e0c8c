.subckt qr_ldo_la_open VDD VSS VREF EN OUT FBO FBI
xrcf VREF REFF VSS qr_rcf
xcore VDD VSS EN REFF FBI GATE qr_core
xmiller OUT GATE VSS qr_miller_la
xfb OUT FBO VSS qr_fb

* 3 mA each at full load
xpass1 VDD GATE OUT qr_pass
xpass2 VDD GATE OUT qr_pass

* power-down: OUT pulled to VSS with EN low, so an unpowered load sits at 0 V
xeni enb EN VDD VDD sg13_hv_pmos w=1u l=0.45u
xenn enb EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xpdo OUT enb VSS VSS sg13_hv_nmos w=2u l=0.45u

* supply-good hold on the filter, as in the tia channel
xpg VDD VSS EN VREF hold qr_pgood
* the filter is emptied only while enabled, so it stays charged with EN low and a wake is fast.
* both devices are long and narrow because 7.1 MOhm turns a nanoampere into 7 mV at OUT.
xhr REFF hold hr VSS sg13_hv_nmos w=0.5u l=4u
xhre hr EN VSS VSS sg13_hv_nmos w=0.5u l=4u

* estimated wire loads between blocks
xwgate GATE VSS cparasitic c=80f     ; route to both pass devices and their 200 gate fingers
xwout OUT VSS cparasitic c=300f      ; both drain buses to the load pin
xwfbo FBO VSS cparasitic c=15f
xwfbi FBI VSS cparasitic c=15f
xwreff REFF VSS cparasitic c=20f

.ends
