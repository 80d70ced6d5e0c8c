.subckt qr_pgood VDD VSS EN HOLD

* enable
xeni enb EN VDD VDD sg13_hv_pmos w=1u l=0.45u
xenn enb EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* supply divider, open at the bottom with EN low
* every part is rhigh at one width, so the ratio holds over process and temperature
xrt VDD tap VSS rhigh w=0.5u l=1704u b=0      ; 5.5 MOhm of 8, 190 nA at 1.5 V
xrb tap bot VSS rhigh w=0.5u l=765u b=0
xdiv bot EN VSS VSS sg13_hv_nmos w=1u l=0.45u

* detector
* the trip is the detector's vsg at the pull-down's current over the divider's ratio.
* rhigh draws more current hot than cold, and the pmos, at 2.5 uA a square just below its
* zero-temperature point, loses vsg with heat, so the two nearly cancel (rise 1.48 to 1.55 V).
xdet det tap VDD VDD sg13_hv_pmos w=0.75u l=20u
xrpd det pd VSS rhigh w=0.5u l=2507u b=0      ; 8 MOhm, 90 nA at the inverter's threshold
xpd pd EN VSS VSS sg13_hv_nmos w=1u l=0.45u
* det rests high with EN low, so a wake with the supply already good makes no hold pulse
xrst det EN VDD VDD sg13_hv_pmos w=0.5u l=0.45u
xcdet det VSS cap_cmim w=8u l=8u              ; 0.1 pF, slower than tap's fall at a wake

* buffer, long devices for little current while det passes mid-supply
xb1p detb det VDD VDD sg13_hv_pmos w=0.5u l=2u
xb1n detb det VSS VSS sg13_hv_nmos w=0.5u l=2u
xb2p good detb VDD VDD sg13_hv_pmos w=0.5u l=0.45u
xb2n good detb VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* hysteresis: once det is high a little current is added to it, about 120 mV of supply.
* fed to det and not to the divider, so the loop stays soft enough for the operating point.
xhys det detb VDD VDD sg13_hv_pmos w=0.5u l=140u

* hold unless enabled and good
xhp1 HOLD EN VDD VDD sg13_hv_pmos w=0.5u l=0.45u
xhp2 HOLD good VDD VDD sg13_hv_pmos w=0.5u l=0.45u
xhn1 HOLD EN hn VSS sg13_hv_nmos w=0.5u l=0.45u
xhn2 hn good VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* the detector latches, and gmin stepping alone can fall between its two states:
* the operating point starts from the enabled, good state
.nodeset v(det)=1.8 v(HOLD)=0

.ends
