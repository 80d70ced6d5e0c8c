.include qr_bias.spice
.include qr_ota.spice

.subckt qr_core VDD VSS EN REF FB GATE
xbias VDD VSS EN NB rs qr_bias
xota VDD VSS EN REF FB GATE NB tail qr_ota
.ends
