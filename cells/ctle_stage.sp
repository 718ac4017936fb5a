* ============================================================================
* ctle_stage.sp               Source-degenerated CTLE stage
* ============================================================================

.subckt ctle_stage in_p in_n out_p out_n vbr en vdd vss

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* About 1 kohm, 20/16 of the 800 ohm strip of which the bias leg's sense
* resistor has 29, so that 16 tail units drop VDD/3 and the output sits near
* 2/3 VDD at every corner. 7.5 um, not 7.2, because the strip's heads do not
* scale with its length; it holds the output common mode of the 20-unit
* stage within 2 mV at tt, ss and ff.
xr_load_p   vdd out_p vss sky130_fd_pr__res_high_po w=2.85 l=7.5
xr_load_n   vdd out_n vss sky130_fd_pr__res_high_po w=2.85 l=7.5

c_out_p     out_p vss 20f
c_out_n     out_n vss 20f

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
* LVT and 40 um keep Vgs near 0.75 V, so each tail keeps 0.38 V or more.
* mult repeats m on every multi-finger device, because the kit scales its
* mismatch by mult alone and gives an instance with only m the mismatch of
* a single finger.
xm_in_p     out_n in_p src_p vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8 mult=8
+           ad=1.45 as=1.45 pd=10.58 ps=10.58
xm_in_n     out_p in_n src_n vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8 mult=8
+           ad=1.45 as=1.45 pd=10.58 ps=10.58

* ----------------------------------------------------------------------------
* Degeneration
* ----------------------------------------------------------------------------
* About 1.8 kohm sets the DC gain near -0.7 dB a stage with the longer
* loads, and 0.38 pF, sized on the ctle bench, keeps the peaking of the
* 20-unit stage at each corner
xr_degen    src_p src_n vss sky130_fd_pr__res_high_po w=1.41 l=6.25
xc_degen    src_p src_n     sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7

c_src_p     src_p vss 5f
c_src_n     src_n vss 5f

* ----------------------------------------------------------------------------
* Tails
* ----------------------------------------------------------------------------
* 16 units of vbr each, 0.59 mA at tt, cut from 20 to save a fifth of the
* front end's current. The fingers have the unit device's width, because
* 7.5 um fingers on the same gate carried 13 % more.
xm_tail_p   src_p vbr vss vss sky130_fd_pr__nfet_01v8 w=1.875 l=0.5 m=16 mult=16
+           ad=0.544 as=0.544 pd=4.33 ps=4.33
xm_tail_n   src_n vbr vss vss sky130_fd_pr__nfet_01v8 w=1.875 l=0.5 m=16 mult=16
+           ad=0.544 as=0.544 pd=4.33 ps=4.33

* ----------------------------------------------------------------------------
* Calibration pair
* ----------------------------------------------------------------------------
* en low lifts these gates to vdd. The sources rise to about 0.9 V and cut
* the input pair off, so each tail's current moves to the load that its
* input device drives, and the loads and the next stage keep their mission
* operating point. The second stage ties en high.
xm_cal_p    out_n cal src_p vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=4 mult=4
+           ad=1.45 as=1.45 pd=10.58 ps=10.58
xm_cal_n    out_p cal src_n vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=4 mult=4
+           ad=1.45 as=1.45 pd=10.58 ps=10.58

xm_inv_p    cal en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+           ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_inv_n    cal en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+           ad=0.145 as=0.145 pd=1.58 ps=1.58

c_cal       cal vss 2f

.ends ctle_stage
