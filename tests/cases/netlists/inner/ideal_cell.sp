* ideal_cell.sp: a source inside a subcircuit, one folder down
.subckt offset in out
v_offset out in 5m
.ends offset
