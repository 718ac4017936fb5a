# ============================================================================
# pin_access.tcl               Router reuses the access points of global route
# ============================================================================
# Global route runs pin_access and keeps the access points in the database
# up to date through its repairs, placement and diodes, so the first detailed
# route reads them from there (-no_pin_access) instead of finding them again.
# A later pass after the router's own antenna repair finds its own, because
# the diodes placed there have none yet.
rename detailed_route stock_detailed_route

proc detailed_route { args } {
  if { ![info exists ::pin_access_reused] } {
    set ::pin_access_reused 1
    lappend args -no_pin_access
    puts "pin_access.tcl: access points taken from global route"
  }
  stock_detailed_route {*}$args
}
