* Bench conditions shared by every deck

.include ../netlist/overt_balun.sp
.include surroundings.sp
.include band.sp

* control drivers, two kit inverters each, on their own supply
Vdrive vdd_drive 0 {vdd}
Xen_1 en_drive 0 0 vdd_drive vdd_drive en_mid sky130_fd_sc_hd__inv_2
Xen_2 en_mid 0 0 vdd_drive vdd_drive en sky130_fd_sc_hd__inv_2
Xtest_1 test_drive 0 0 vdd_drive vdd_drive test_mid sky130_fd_sc_hd__inv_2
Xtest_2 test_mid 0 0 vdd_drive vdd_drive test_en sky130_fd_sc_hd__inv_2
Xband_1 band_drive 0 0 vdd_drive vdd_drive band_mid sky130_fd_sc_hd__inv_2
Xband_2 band_mid 0 0 vdd_drive vdd_drive band sky130_fd_sc_hd__inv_2

Xdut rf_in rf_outp rf_outn atest en test_en band vdd 0 overt_balun
