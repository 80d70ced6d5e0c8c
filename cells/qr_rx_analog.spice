.include qr_ref.spice
.include qr_ldo.spice
.include qr_ldo_la.spice

.subckt qr_rx_analog VDD VSS VREF EN ENLA REFSEL T0 T1 T2 T3 T4 T5 OUT OUTLA
xref VDD VSS VREF EN REFSEL T0 T1 T2 T3 T4 T5 REFIN qr_ref
xtia VDD VSS REFIN EN OUT qr_ldo
xla VDD VSS REFIN enl OUTLA qr_ldo_la

* the la channel runs only while both enables are high
xnap ena EN VDD VDD sg13_hv_pmos w=1u l=0.45u
xnbp ena ENLA VDD VDD sg13_hv_pmos w=1u l=0.45u
xnan ena EN nmid VSS sg13_hv_nmos w=1u l=0.45u
xnbn nmid ENLA VSS VSS sg13_hv_nmos w=1u l=0.45u
xinp enl ena VDD VDD sg13_hv_pmos w=1u l=0.45u
xinn enl ena VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* route from the reference to both channels' filters
xwrefin REFIN VSS cparasitic c=45f
.ends
