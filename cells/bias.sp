* ============================================================================
* bias.sp                     Reference mirror for every tail
* ============================================================================
* Each output is the gate of one unit device carrying ibias. A tail of
* current I is L = 0.5 um with a total width of 5 um x I / 100 uA.
*   vbn   CDR interpolator pair and quadrature buffers
*   vbs   scan interpolator pair, on a filter of its own
*   vbr   CTLE tails and the threshold DAC's replica

.subckt bias ibias vbn vbs vbr vdd vss

* reference diode
xm_ref  ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5
+       ad=1.45 as=1.45 pd=10.58 ps=10.58

* gate filters
* About 1.5 kohm and 2 pF roll the reference noise off near 50 MHz, well
* below the 800 MHz clocks that couple into each leg through its tails.
* The scan pair's tails charge from 0 V when scan_en rises, so they sit on
* their own filter and the dip does not reach the CDR clocks.
xr_filt ibias vbn vss sky130_fd_pr__res_high_po w=0.35 l=0.6
xc_filt vbn   vss     sky130_fd_pr__cap_mim_m3_1 w=30 l=33
c_wire  vbn   vss     40f

xr_filt_s ibias vbs vss sky130_fd_pr__res_high_po w=0.35 l=0.6
xc_filt_s vbs   vss     sky130_fd_pr__cap_mim_m3_1 w=30 l=33
c_wire_s  vbs   vss     40f

* resistor-tracking leg, first cut: a copy of vbn until the CTLE tails move
xr_filt_r ibias vbr vss sky130_fd_pr__res_high_po w=0.35 l=0.6
xc_filt_r vbr   vss     sky130_fd_pr__cap_mim_m3_1 w=30 l=33
c_wire_r  vbr   vss     40f

.ends bias
