.subckt qr_ota VDD VSS EN REF FB GATE NB TAIL

* input pair, FB on the diode side so GATE rises with FB
xm1 dfb FB TAIL VSS sg13_hv_nmos w=96u l=2u ng=8    ; gm/id 18.3 at 10 uA, w*l 192 um2 for offset
xm2 GATE REF TAIL VSS sg13_hv_nmos w=96u l=2u ng=8

* mirror load
xm3 dfb dfb VDD VDD sg13_hv_pmos w=40u l=4u ng=4    ; gm/id 6.9, long for matching and gain
xm4 GATE dfb VDD VDD sg13_hv_pmos w=40u l=4u ng=4

* tail, four copies of the bias unit
xm5 TAIL NB VSS VSS sg13_hv_nmos w=60u l=6u ng=6
xm6 TAIL NB VSS VSS sg13_hv_nmos w=60u l=6u ng=6
xm7 TAIL NB VSS VSS sg13_hv_nmos w=60u l=6u ng=6
xm8 TAIL NB VSS VSS sg13_hv_nmos w=60u l=6u ng=6

* gate held at VDD with EN low, so the pass device is off
xoff GATE EN VDD VDD sg13_hv_pmos w=2u l=0.45u

.ends
