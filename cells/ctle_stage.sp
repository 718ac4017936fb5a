* ============================================================================
* ctle_stage.sp               Source-degenerated CTLE stage
* ============================================================================

.subckt ctle_stage in_p in_n out_p out_n vbn en vdd vss

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* 800 ohm drops 0.6 V at 0.75 mA, so the output sits near VDD - 0.6 V
xr_load_p   vdd out_p vss sky130_fd_pr__res_high_po w=2.85 l=5.76
xr_load_n   vdd out_n vss sky130_fd_pr__res_high_po w=2.85 l=5.76

c_out_p     out_p vss 20f
c_out_n     out_n vss 20f

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
* LVT and 40 um keep Vgs near 0.73 V at 0.75 mA, because the first stage
* sees only 0.6 VDD at its gates and the tail still needs 0.2 V at ss.
xm_in_p     out_n in_p src_p vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8
+           ad=1.45 as=1.45 pd=10.58 ps=10.58
xm_in_n     out_p in_n src_n vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8
+           ad=1.45 as=1.45 pd=10.58 ps=10.58

* ----------------------------------------------------------------------------
* Degeneration
* ----------------------------------------------------------------------------
* 1.43 kohm sets the DC gain near 0 dB, 0.42 pF puts the zero near 270 MHz
xr_degen    src_p src_n vss sky130_fd_pr__res_high_po w=1.41 l=5
xc_degen    src_p src_n     sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5

c_src_p     src_p vss 5f
c_src_n     src_n vss 5f

* ----------------------------------------------------------------------------
* Tails
* ----------------------------------------------------------------------------
* 0.75 mA each, 7.5 units of the bias mirror
xm_tail_p   src_p tail_gate vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.5 m=5
+           ad=2.175 as=2.175 pd=15.58 ps=15.58
xm_tail_n   src_n tail_gate vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.5 m=5
+           ad=2.175 as=2.175 pd=15.58 ps=15.58

c_tail_gate tail_gate vss 10f

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
* en low opens the tail gates from vbn and grounds them, so both outputs
* rise to vdd through the loads.
xm_inv_p    en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+           ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_inv_n    en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+           ad=0.145 as=0.145 pd=1.58 ps=1.58

xm_pass     tail_gate en   vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+           ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_off      tail_gate en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+           ad=0.29 as=0.29 pd=2.58 ps=2.58

c_en_b      en_b vss 2f

.ends ctle_stage
