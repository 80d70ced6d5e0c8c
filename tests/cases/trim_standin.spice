* stand-in for qr_rx with a known trim answer: the code read from the pins,
* OUT = 1.2 V + slope (code - center) + line (VDD - 1.8 V) - 2 Ohm x load,
* OUTLA = the same plus shift, less 1 Ohm x its load,
* VTAP = 1.0 V + bow (T - 27 C)^2
.subckt qr_rx_analog VDD VSS VREF EN ENLA REFSEL T0 T1 T2 T3 T4 T5 OUT OUTLA
bcode code VSS v=u(v(T0)-v(VDD)/2) + 2*u(v(T1)-v(VDD)/2) + 4*u(v(T2)-v(VDD)/2)
+ + 8*u(v(T3)-v(VDD)/2) + 16*u(v(T4)-v(VDD)/2) + 32*u(v(T5)-v(VDD)/2)
bout inner VSS v=1.2 + slope*(v(code) - center) + line*(v(VDD) - 1.8)
rout inner OUT 2
bla innerla VSS v=v(inner) + shift
rla innerla OUTLA 1
bvtap vtap VSS v=1.0 + bow*(temper - 27)*(temper - 27)
rtap vtap VSS 1meg
.ends
