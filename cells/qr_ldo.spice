.include qr_ldo_open.spice

.subckt qr_ldo VDD VSS VREF EN OUT
xopen VDD VSS VREF EN OUT FB FB qr_ldo_open
.ends
