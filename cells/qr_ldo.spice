.include qr_ldo_open.spice

.subckt qr_ldo VDD VSS VREF OUT
xopen VDD VSS VREF OUT FB FB qr_ldo_open
.ends
