.subckt qr_miller OUT GATE VSS
xcc OUT mid cap_cmim w=77u l=77u    ; 8.9 pF, gm1 / (2 pi 1.2 cc) near 2.7 MHz
xrz mid GATE VSS rppd w=2u l=20u    ; 2.6 kOhm, zero above the crossover and below 1 / (beta gm1)
.ends
