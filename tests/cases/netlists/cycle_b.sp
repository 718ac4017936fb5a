* cycle_b.sp: includes cycle_a.sp
.include cycle_a.sp
