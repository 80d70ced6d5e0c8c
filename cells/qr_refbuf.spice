.subckt qr_refbuf VDD VSS EN IN OUT

* enable, output pulled low with EN low
xeni enb EN VDD VDD sg13_hv_pmos w=1u l=0.45u
xenn enb EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xoffn nbf enb VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xoffs s1 EN VDD VDD sg13_hv_pmos w=1u l=0.45u
xoffo drv enb VSS VSS sg13_hv_nmos w=1u l=0.45u

* bias, 0.4 uA through 2.75 MOhm at tt
xbs rtop enb VDD VDD sg13_hv_pmos w=2u l=0.45u
xrb rtop nbf VSS rhigh w=0.5u l=141u b=5
xbd nbf nbf VSS VSS sg13_hv_nmos w=2u l=5u

* first stage, the output on the diode side
xt tl nbf VSS VSS sg13_hv_nmos w=4u l=5u                 ; 0.8 uA tail
xn1 d1 drv tl VSS sg13_hv_nmos w=20u l=4u ng=2           ; 80 um2 a device, 1.1 mV offset sigma
xn2 s1 IN tl VSS sg13_hv_nmos w=20u l=4u ng=2
xp1 d1 d1 VDD VDD sg13_hv_pmos w=4u l=4u
xp2 s1 d1 VDD VDD sg13_hv_pmos w=4u l=4u

* second stage sources the filter's charging current, 0.2 uA at most
xo drv s1 VDD VDD sg13_hv_pmos w=8u l=1u
xs drv nbf VSS VSS sg13_hv_nmos w=6u l=5u                ; 1.2 uA
xcc drv cz cap_cmim w=30u l=30u                          ; 1.35 pF
xrz cz s1 VSS rppd w=1u l=31u b=3                        ; 33 kOhm, about 1/gm of xo

* 4.4 kHz low-pass: removes the bandgap's supply ripple and noise above its loop
* band before REFIN, and leaves VTAP itself unfiltered
xrf drv OUT VSS rhigh w=0.5u l=153u b=5                  ; 3 MOhm, sized at ff_hot where rhigh is lowest
xcf OUT VSS cap_cmim w=90u l=90u                         ; 12 pF, 2 MOhm with 8 pF left 56.6 uVrms at OUT

.ends
