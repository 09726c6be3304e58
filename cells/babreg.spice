* babreg top level

* analog top with its logic drivers
.subckt babreg_analog VIN VSS VOUT VREF VTRIM PD L_D4 L_D3 L_D2 L_D1 L_D0 L_STROBE L_CMP L_PD PGOOD
Xbias VIN VSS ib_ea ib_sre ib_pg pd_on pd_off babreg_bias
Xrefdiv VREF VSS vr1 vr2 vpg babreg_refdiv
Xcore VIN VSS gate VOUT vr1 vfb vr2 vfb1 ib_ea ib_sre pd_on pd_off babreg_core
Xpass VIN VSS gate VOUT pd_on babreg_pass
Xdivider VIN VSS VOUT vfb vfb1 d4 d3 d2 d1 d0 babreg_divider
Xcmp VIN VSS VOUT VTRIM strobe cmp babreg_cmp

* power-down input, buffered once, and its complement
Xpd_in PD VSS VSS VIN VIN pd_off sky130_fd_sc_hd__inv_2 $ drives the PMOS holds, the GATE pull-up among them, and the next inverter
Xpd_buf pd_off VSS VSS VIN VIN pd_on sky130_fd_sc_hd__inv_4 $ drives the PD line: the NMOS holds, the start-up stack's last gate and the discharge switch, the largest gate on it
Xpd_logic pd_on VSS VSS VIN VIN L_PD sky130_fd_sc_hd__buf_1 $ the logic's copy, kept off the analog line

* code and strobe drivers from the trim logic
Xdrive4 L_D4 VSS VSS VIN VIN d4 sky130_fd_sc_hd__buf_2
Xdrive3 L_D3 VSS VSS VIN VIN d3 sky130_fd_sc_hd__buf_2
Xdrive2 L_D2 VSS VSS VIN VIN d2 sky130_fd_sc_hd__buf_2
Xdrive1 L_D1 VSS VSS VIN VIN d1 sky130_fd_sc_hd__buf_2
Xdrive0 L_D0 VSS VSS VIN VIN d0 sky130_fd_sc_hd__buf_2
Xdrive_strobe L_STROBE VSS VSS VIN VIN strobe sky130_fd_sc_hd__buf_2

* comparator decision to the logic
Xdrive_cmp cmp VSS VSS VIN VIN L_CMP sky130_fd_sc_hd__buf_1

* output current limit and power-good
Xilim VIN VSS gate VOUT VREF pd_on pd_off babreg_ilim
Xpgood VIN VSS vfb vpg vr1 ib_pg pd_on pd_off PGOOD babreg_pgood
.ends

* macro with the trim logic
* The logic is the flow's routed netlist of the PDK's standard cells, which
* make rtl converts into build/rtl/babreg_trim.spice, with its ports in the
* order of rtl/babreg_trim.sv. The sign-off configuration includes it.
.subckt babreg VIN VSS VOUT VREF VTRIM PD TRIM_CLK TRIM_EN RST_N
+ FUSE_CODE4 FUSE_CODE3 FUSE_CODE2 FUSE_CODE1 FUSE_CODE0
+ TRIM_CODE4 TRIM_CODE3 TRIM_CODE2 TRIM_CODE1 TRIM_CODE0 TRIM_DONE PGOOD
Xanalog VIN VSS VOUT VREF VTRIM PD l_d4 l_d3 l_d2 l_d1 l_d0 l_strobe l_cmp l_pd PGOOD babreg_analog

* trim logic
Xlogic VIN VSS TRIM_CLK RST_N TRIM_EN l_pd FUSE_CODE4 FUSE_CODE3 FUSE_CODE2 FUSE_CODE1 FUSE_CODE0 l_cmp
+ l_d4 l_d3 l_d2 l_d1 l_d0 l_strobe l_code4 l_code3 l_code2 l_code1 l_code0 l_done babreg_trim

* result pins
Xpin_code4 l_code4 VSS VSS VIN VIN TRIM_CODE4 sky130_fd_sc_hd__buf_2
Xpin_code3 l_code3 VSS VSS VIN VIN TRIM_CODE3 sky130_fd_sc_hd__buf_2
Xpin_code2 l_code2 VSS VSS VIN VIN TRIM_CODE2 sky130_fd_sc_hd__buf_2
Xpin_code1 l_code1 VSS VSS VIN VIN TRIM_CODE1 sky130_fd_sc_hd__buf_2
Xpin_code0 l_code0 VSS VSS VIN VIN TRIM_CODE0 sky130_fd_sc_hd__buf_2
Xpin_done l_done VSS VSS VIN VIN TRIM_DONE sky130_fd_sc_hd__buf_2
.ends
