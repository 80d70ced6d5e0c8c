.subckt qr_rcf IN OUT VSS
xr1 IN OUT VSS rhigh w=0.5u l=2200u b=0    ; 7.1 MOhm, tau 75 us at tt and 119 us at ss_cold against 140 us
xc1 OUT VSS cap_cmim w=82u l=82u           ; 10.1 pF, keeps the kT/C tail above 10 kHz small
.ends
