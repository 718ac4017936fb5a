# ============================================================================
# derate.tcl                   Early and late derate of every stage
# ============================================================================
# The derate of the SDC, repeated. write_sdc drops set_timing_derate, so it
# cannot travel in the SDC from stage to stage. run.sh puts this file into
# its copy of the platform, whose derate.tcl every stage sources after its
# SDC.
set_timing_derate -early 0.95
set_timing_derate -late  1.05
