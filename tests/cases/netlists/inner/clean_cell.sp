* clean_cell.sp: a buffer of kit devices
.subckt buffer in out vdd vss
xmn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ; pull-down
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w={2*wn}
+ l=0.15 $ pull-up
c_int out vss 2f
.ends buffer
