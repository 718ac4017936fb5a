* clean.sp: kit devices and wire loads only, read through an include and a library section
.param wn = 2
.include inner/clean_cell.sp
.lib library.sp good

xbuf in out vdd vss buffer
c_out out vss 10f
r_route out far {100*wn}
