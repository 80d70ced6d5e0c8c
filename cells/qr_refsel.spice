.subckt qr_refsel VDD VSS VREF VTAP REFSEL REFIN

xip selb REFSEL VDD VDD sg13_hv_pmos w=1u l=0.45u
xin selb REFSEL VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* at ss_cold the nmos halves are off near 1.0 V and the 12 um pmos carries alone
* VREF pin while REFSEL is low
xvn VREF selb REFIN VSS sg13_hv_nmos w=2u l=0.45u
xvp VREF REFSEL REFIN VDD sg13_hv_pmos w=12u l=0.45u ng=2
* VTAP while REFSEL is high
xtn VTAP REFSEL REFIN VSS sg13_hv_nmos w=2u l=0.45u
xtp VTAP selb REFIN VDD sg13_hv_pmos w=12u l=0.45u ng=2

.ends
