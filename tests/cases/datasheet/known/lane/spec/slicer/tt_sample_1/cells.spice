* The cells of bench slicer
* strongarm, extracted by the project
.subckt strongarm in_p in_n q qb vdd vss
.ends
* sky130_fd_sc_hd__inv_1
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
