.include qr_bgr.spice

.subckt qr_ref VDD VSS VREF EN REFSEL T0 T1 T2 T3 T4 T5 REFIN
xbgr VDD VSS EN ibg qr_bgr
xtrim VDD VSS ibg T0 T1 T2 T3 T4 T5 vtap qr_trim
xbuf VDD VSS EN vtap vbuf qr_refbuf
xsel VDD VSS VREF vbuf REFSEL REFIN qr_refsel

* estimated wire loads between blocks
xwibg ibg VSS cparasitic c=20f
xwvtap vtap VSS cparasitic c=15f
xwvbuf vbuf VSS cparasitic c=20f

.ends
