.include qr_ldo_la_open.spice

.subckt qr_ldo_la VDD VSS VREF EN OUT
xopen VDD VSS VREF EN OUT FB FB qr_ldo_la_open
.ends
