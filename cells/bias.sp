* ============================================================================
* bias.sp                     Reference mirror for every tail
* ============================================================================
* vbn is the gate of one unit device carrying ibias. A tail of current I is
* L = 0.5 um with a total width of 5 um x I / 100 uA.

.subckt bias ibias vbn vdd vss

* reference diode
xm_ref  ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5
+       ad=1.45 as=1.45 pd=10.58 ps=10.58

* gate filter
* About 1.5 kohm and 2 pF roll the reference noise off near 50 MHz, well
* below the 800 MHz clocks that couple into vbn through the tails.
xr_filt ibias vbn vss sky130_fd_pr__res_high_po w=0.35 l=0.6
xc_filt vbn   vss     sky130_fd_pr__cap_mim_m3_1 w=30 l=33
c_wire  vbn   vss     40f

.ends bias
