* missing.sp: includes a file that is not there
.include inner/not_there.sp
c1 a 0 1f
