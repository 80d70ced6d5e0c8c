* mixed-signal view of logic/qr_ctrl.sv: the register runs in Icarus through d_cosim, whose
* model qr_ctrl_logic the testbench defines with the compiled image's path
.subckt qr_ctrl DVDD VSS RSTB CSB SCK SDI SDO T5 T4 T3 T2 T1 T0 REFSEL EN ENLA

* inputs at half DVDD
ain [RSTB CSB SCK SDI] [drstb dcsb dsck dsdi] qr_ctrl_in

* register
alogic [drstb dcsb dsck dsdi] [dsdo dt5 dt4 dt3 dt2 dt1 dt0 drefsel den denla] qr_ctrl_logic

* the bridge drives at the nominal DVDD; two inverters on DVDD itself take the outputs
* to 0 V whenever DVDD is absent, as the synthesised cells would
aout [dsdo dt5 dt4 dt3 dt2 dt1 dt0 drefsel den denla] [bsdo bt5 bt4 bt3 bt2 bt1 bt0 brefsel ben benla] qr_ctrl_out
xbsdo DVDD VSS bsdo SDO qr_ctrl_driver
xbt5 DVDD VSS bt5 T5 qr_ctrl_driver
xbt4 DVDD VSS bt4 T4 qr_ctrl_driver
xbt3 DVDD VSS bt3 T3 qr_ctrl_driver
xbt2 DVDD VSS bt2 T2 qr_ctrl_driver
xbt1 DVDD VSS bt1 T1 qr_ctrl_driver
xbt0 DVDD VSS bt0 T0 qr_ctrl_driver
xbrefsel DVDD VSS brefsel REFSEL qr_ctrl_driver
xben DVDD VSS ben EN qr_ctrl_driver
xbenla DVDD VSS benla ENLA qr_ctrl_driver
.ends

.subckt qr_ctrl_driver DVDD VSS IN OUT
xp1 mid IN DVDD DVDD sg13_lv_pmos w=1u l=0.13u
xn1 mid IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xp2 OUT mid DVDD DVDD sg13_lv_pmos w=1u l=0.13u
xn2 OUT mid VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends

.model qr_ctrl_in adc_bridge(in_low={dvdd/2} in_high={dvdd/2})
.model qr_ctrl_out dac_bridge(out_low=0 out_high={dvdd} t_rise=1n t_fall=1n)
