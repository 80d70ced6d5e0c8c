.include qr_bias.spice
.include qr_ota.spice

.subckt qr_core VDD VSS REF FB GATE
xbias VDD VSS NB rs qr_bias
xota VDD VSS REF FB GATE NB tail qr_ota
.ends
