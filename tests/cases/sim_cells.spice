* The cells of bench top
* clock_driver, extracted by Magic
.subckt clock_driver vddl vdd vss pump_clk run active pha phb off_h
C0 pha vss 1f
.ends clock_driver
* pump_core, extracted by Magic
.subckt pump_core vdd vss pha phb off_h vout
C0 vout vss 1f
.ends pump_core
* comparator
.subckt level_shifter vddl vdd vss in out_h outb_h
.ends level_shifter
.subckt comparator vdd vddl vss vref fb active cmp_out
.ends comparator
* divider
.subckt level_shifter vddl vdd vss in out_h outb_h
.ends level_shifter
.subckt divider vdd vddl vss vout fb discharge
.ends divider
* sky130_fd_sc_hd__dfrtp_1
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends sky130_fd_sc_hd__dfrtp_1
* sky130_fd_sc_hd__nand2_1
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
.ends sky130_fd_sc_hd__nand2_1
