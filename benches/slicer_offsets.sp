* ============================================================================
* slicer_offsets.sp           Fixed input offsets of the five slicers
* ============================================================================

* Stand-ins for one mismatch sample, both signs and inside the trim range,
* so that the lane's calibration trains codes other than zero. Each is added
* to its slicer's positive input, so a positive value lowers the threshold
* seen at the line by that much.
.param vos_d0 =  8.4m
.param vos_d1 = -6.1m
.param vos_e0 = 11.3m
.param vos_e1 = -9.7m
.param vos_s  = -4.6m
