.include qr_rx_analog.spice
.include qr_ctrl.spice
.include qr_ls_h.spice
.include qr_ls_l.spice

.subckt qr_rx VDD VSS DVDD VREF OUT OUTLA CSB SCK SDI SDO RSTB
xanalog VDD VSS VREF en enla refsel t0 t1 t2 t3 t4 t5 OUT OUTLA qr_rx_analog
xctrl DVDD VSS RSTB CSB SCK SDI SDO ct5 ct4 ct3 ct2 ct1 ct0 crefsel cen cenla qr_ctrl

* shifters rest at the reset word while DVDD is absent: en, enla and trim[5] high
xlsen VDD DVDD VSS cen en qr_ls_h
xlsenla VDD DVDD VSS cenla enla qr_ls_h
xlst5 VDD DVDD VSS ct5 t5 qr_ls_h
xlst4 VDD DVDD VSS ct4 t4 qr_ls_l
xlst3 VDD DVDD VSS ct3 t3 qr_ls_l
xlst2 VDD DVDD VSS ct2 t2 qr_ls_l
xlst1 VDD DVDD VSS ct1 t1 qr_ls_l
xlst0 VDD DVDD VSS ct0 t0 qr_ls_l
xlsrefsel VDD DVDD VSS crefsel refsel qr_ls_l

* control routes from the shifters across the reference
xwen en VSS cparasitic c=30f
xwenla enla VSS cparasitic c=30f
xwrefsel refsel VSS cparasitic c=30f
.ends
