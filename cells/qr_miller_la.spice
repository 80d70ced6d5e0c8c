.subckt qr_miller_la OUT GATE VSS
* at 50 uA the output pole is gm_p cc / (cl (cc + cgate)), about 2.4 MHz at ff_hot with 200 pF
xcc OUT mid cap_cmim w=91u l=91u    ; 12.4 pF, gm1 / (2 pi 1.2 cc) near 1.9 MHz, below that pole
xrz mid GATE VSS rppd w=2u l=27u    ; 3.5 kOhm, zero near 4 MHz at light load, below 1 / (beta gm1) = 6.7 kOhm
.ends
