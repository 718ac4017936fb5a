* The cells of bench strongarm
* strongarm, extracted by signoff
.subckt strongarm in_p in_n q qb vdd vss
.ends
* sky130_fd_sc_hd__clkbuf_4, extracted by Magic
.subckt sky130_fd_sc_hd__clkbuf_4 A VGND VNB VPB VPWR X
.ends
