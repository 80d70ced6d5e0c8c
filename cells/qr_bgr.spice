.include qr_bgr_open.spice

.subckt qr_bgr VDD VSS EN IBG
xopen VDD VSS EN IBG MG MG qr_bgr_open
.ends
