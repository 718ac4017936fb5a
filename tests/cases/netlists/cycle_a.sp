* cycle_a.sp: includes cycle_b.sp, which includes this file again
.include cycle_b.sp
