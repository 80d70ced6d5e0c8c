.subckt qr_pass VDD GATE OUT
xm1 OUT GATE VDD VDD sg13_hv_pmos w=2000u l=0.45u ng=100    ; 3 mA at vsd 0.5 V and vsg 0.92 V at ss_cold, cgg 2.5 pF
.ends
