.include qr_ref.spice
.include qr_ldo.spice

.subckt qr_rx VDD VSS VREF EN REFSEL T0 T1 T2 T3 T4 T5 OUT
xref VDD VSS VREF EN REFSEL T0 T1 T2 T3 T4 T5 REFIN qr_ref
xtia VDD VSS REFIN OUT qr_ldo

* route from the reference to the channel's filter
xwrefin REFIN VSS cparasitic c=30f
.ends
