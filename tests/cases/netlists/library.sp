* library.sp: one clean section and one with a source
.lib good
c_lib far vss 1f
.endl good

.lib bad
v_lib far vss 0.9
.endl bad
