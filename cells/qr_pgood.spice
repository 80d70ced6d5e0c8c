.subckt qr_pgood VDD VSS EN HOLD

* a supply detector with hysteresis. its high-impedance nodes tap and det move towards the
* good state when pulled to VSS, as gmin stepping pulls every weak node: tap low turns the
* pmos on, det low reads good. the first detector, a pmos pulling det high against a
* resistor, was pulled the other way and failed the operating point of qr_rx in some
* mismatch samples. the mirror's gate m still moves towards bad when pulled to VSS.

* enable
xeni enb EN VDD VDD sg13_hv_pmos w=1u l=0.45u
xenn enb EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* supply divider, open at the top with EN low. tap then rests at VSS and the detector's
* pmos fully on, so a wake with the supply already good starts from the good side.
* every part is rhigh at one width, so the ratio holds over process and temperature.
xdiv top enb VDD VDD sg13_hv_pmos w=1u l=0.45u  ; also the detector's source switch
xrt top tap VSS rhigh w=0.5u l=1972u b=0        ; 9.6 MOhm in all, 190 nA at 1.8 V
xrb2 tap mid VSS rhigh w=0.5u l=925u b=0        ; vsg 0.654 of VDD rising
xrb1 mid VSS VSS rhigh w=0.5u l=120u b=0        ; shorted while good: vsg 0.681 of VDD, the hysteresis

* detector: the pmos's current, mirrored at twice its size, pulls det low against the pull-up.
* the trip is the pmos's vsg at half the pull-up's current over the divider's ratio. rhigh
* draws more current hot than cold, and the pmos, at 1.6 uA a square, under half its
* zero-temperature density, loses vsg with heat, so the two nearly cancel: rising trip
* 1.45 to 1.53 V over the corners. at 0.5 um wide it sat nearer that density and tripped
* 220 mV higher at ff_hot than at ff_cold.
xdet m tap top VDD sg13_hv_pmos w=1.1u l=40u    ; 45 nA at the trip
xmd m m VSS VSS sg13_hv_nmos w=1u l=10u         ; long for matching
xmo det m VSS VSS sg13_hv_nmos w=2u l=10u       ; 1:2, so the pmos needs half the pull-up's current
* the pull-up's switch sits at VDD: at the resistor's far end its 0.15 pF to substrate,
* charged to VDD while off, was shared onto det at a wake and made a hold pulse
xpu pu enb VDD VDD sg13_hv_pmos w=1u l=0.45u
xrpu pu det VSS rhigh w=0.5u l=3134u b=0        ; 10 MOhm, 90 nA at the trip with det near 0.57 V
xdl det enb VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; det rests low with EN low
xcdet det VSS cap_cmim w=8u l=8u                ; 0.1 pF, det stays below 0.3 V while the mirror wakes

* buffer, long devices for little current while det passes its threshold
xb1p good det VDD VDD sg13_hv_pmos w=0.5u l=2u
xb1n good det VSS VSS sg13_hv_nmos w=0.5u l=2u

* hysteresis switch, driven from the buffer so that it moves only once det has crossed
xhys mid good VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* hold unless enabled and good
xhp1 HOLD EN VDD VDD sg13_hv_pmos w=0.5u l=0.45u
xhp2 HOLD good VDD VDD sg13_hv_pmos w=0.5u l=0.45u
xhn1 HOLD EN hn VSS sg13_hv_nmos w=0.5u l=0.45u
xhn2 hn good VSS VSS sg13_hv_nmos w=0.5u l=0.45u

.ends
