# ============================================================================
# antenna.tcl                  Antenna repair with a margin after global route
# ============================================================================
# Diodes also go on nets within 20 % of an antenna limit, because detailed
# routes come out longer than global ones, and each violation left for the
# check after detailed route costs a second router pass with its own pin
# access. The stock repairs before this one and after detailed route still run.
repair_antennas -ratio_margin 20 -iterations $::env(MAX_REPAIR_ANTENNAS_ITER_GRT)
check_placement -verbose
