.subckt qr_pgood VDD VSS EN REF HOLD

* the supply is good once its divided value exceeds the channel's own reference, so the
* trip is REF times a ratio of rhigh segments and follows neither the mos nor the sheet
* resistance

* enable
xeni enb EN VDD VDD sg13_hv_pmos w=1u l=0.45u
xenn enb EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* supply divider, open at the foot with EN low, so tap rests at VDD
xrt VDD tap VSS rhigh w=0.5u l=1000u b=0        ; 3.0 MOhm, tap at 2/3 of VDD while held
xrb2 tap mid VSS rhigh w=0.5u l=2000u b=0       ; rising trip 1.5 REF
xrb1 mid foot VSS rhigh w=0.5u l=330u b=0       ; in circuit while good: falling trip 1.43 REF
xdiv foot EN VSS VSS sg13_hv_nmos w=1u l=0.45u
xhys mid HOLD foot VSS sg13_hv_nmos w=0.5u l=0.45u  ; shorts xrb1 while held, the hysteresis

* bias, 120 nA at 1.8 V
xbsw bt enb VDD VDD sg13_hv_pmos w=1u l=0.45u
xrb bt nb VSS rhigh w=0.5u l=3400u b=0          ; 10 MOhm
xnb nb nb VSS VSS sg13_hv_nmos w=4u l=10u
xnbo nb enb VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* comparator, output d1 on the tap side. REF's device drains the mirror's diode, so d1
* reads bad while REF sits above the divided supply, also with REF above VDD early in a ramp.
xm1 d1 tap tail VSS sg13_hv_nmos w=4u l=4u      ; 16 um2 a device, 5 mV sigma on the trip
xm2 md refi tail VSS sg13_hv_nmos w=4u l=4u
* REF reaches its device through 10 MOhm. gmin stepping pulls each node down by its source
* resistance, so this input sinks further than tap (2.1 MOhm), and the comparator reads good
* all through the stepping, where a crossing would fold the hysteresis loop and stall it
xrr REF refi VSS rhigh w=0.5u l=3400u b=0
xmd md md VDD VDD sg13_hv_pmos w=1u l=4u        ; small, so md follows a 10 us ramp
xmo d1 md VDD VDD sg13_hv_pmos w=1u l=4u
xtail tail nb VSS VSS sg13_hv_nmos w=2u l=10u   ; half the bias current

* a quarter of the tail current through the mirror at all times, taken out of d1 again.
* while the supply is good REF's device is off, and md would float on picoamperes, which
* gmin stepping pulls low and so turns the mirror on towards bad.
xkd md nb VSS VSS sg13_hv_nmos w=0.5u l=10u
xko d1 nb VSS VSS sg13_hv_nmos w=0.5u l=10u

* rest with EN low: mirror off and good high, so a wake with the supply already good
* starts from the good side. d1 floats near the tail node and keeps the second stage on.
xmdu md EN VDD VDD sg13_hv_pmos w=0.5u l=0.45u
xgr good EN VDD VDD sg13_hv_pmos w=0.5u l=0.45u

* second stage to full swing, since d1 sits no lower than the tail node. its load is a
* resistor, not a copy of the bias, so good reads bad from the lowest supply, before the
* bias has started.
xs2 good d1 VDD VDD sg13_hv_pmos w=1u l=2u
xsink good sk VSS rhigh w=0.5u l=6800u b=0      ; 20 MOhm
xsks sk EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u  ; open with EN low, while good rests high

* hold unless enabled and good
xhp1 HOLD EN VDD VDD sg13_hv_pmos w=0.5u l=0.45u
xhp2 HOLD good VDD VDD sg13_hv_pmos w=0.5u l=0.45u
xhn1 HOLD EN hn VSS sg13_hv_nmos w=0.5u l=0.45u
xhn2 hn good VSS VSS sg13_hv_nmos w=0.5u l=0.45u

.ends
