* ============================================================================
* pi_slice.sp                 Current-mode I/Q phase interpolator slice
* ============================================================================

.subckt pi_slice i_p i_n q_p q_n w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12
+ w13 w14 w15 sgn_i sgn_q en vb ck ckb vdd vss

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
xm_en_p    en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_en_n    en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* The tails' common source is switched, so their gates stay on vb. Switching
* the gates instead moved the CDR clocks by 13 ps after scan_en rose, because
* the gate charge of the scan tails reached vbn through the shared reference.
xm_tail_en ts en vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=8
+          ad=1.45 as=1.45 pd=10.58 ps=10.58
c_ts       ts vss 10f

* ----------------------------------------------------------------------------
* Sign select
* ----------------------------------------------------------------------------
* Each pass-gate line has its own driver with a strong pull-up and a long,
* weak pull-down, so a line turns its pair off fast and on slowly. The
* crossed line's pull-down waits for a second inverter, so in both
* directions the pair being turned off opens before the other closes and no
* sign change bridges the I or Q buses that all four slices share. The slow
* close also softens the charge the gate lines take from the buses, which
* moves the other slices' edges less with longer pull-downs.

* I axis
xm_si_inp  sgn_i_b sgn_i vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+          ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_si_inn  sgn_i_b sgn_i vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_si_dlp  sgn_i_d sgn_i_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_si_dln  sgn_i_d sgn_i_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_gis_p   gi_str sgn_i_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+          ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_gis_n   gi_str sgn_i_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_gix_p   gi_crs sgn_i vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+          ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_gix_n   gi_crs sgn_i_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Q axis
xm_sq_inp  sgn_q_b sgn_q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+          ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sq_inn  sgn_q_b sgn_q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_sq_dlp  sgn_q_d sgn_q_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_sq_dln  sgn_q_d sgn_q_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_gqs_p   gq_str sgn_q_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+          ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_gqs_n   gq_str sgn_q_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_gqx_p   gq_crs sgn_q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+          ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_gqx_n   gq_crs sgn_q_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Pass devices are PMOS only, because the clocks sit near VDD where an
* NMOS would be off. 4 um keeps the gate line RC near 20 ps.
xm_pi_pp   ia_p gi_str i_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+          ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_pi_nn   ia_n gi_str i_n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+          ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_pi_np   ia_p gi_crs i_n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+          ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_pi_pn   ia_n gi_crs i_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+          ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_pq_pp   qa_p gq_str q_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+          ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_pq_nn   qa_n gq_str q_n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+          ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_pq_np   qa_p gq_crs q_n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+          ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_pq_pn   qa_n gq_crs q_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+          ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate lines along 16 units
c_ia_p     ia_p vss 25f
c_ia_n     ia_n vss 25f
c_qa_p     qa_p vss 25f
c_qa_n     qa_n vss 25f
c_gi_str   gi_str vss 2f
c_gi_crs   gi_crs vss 2f
c_gq_str   gq_str vss 2f
c_gq_crs   gq_crs vss 2f

* ----------------------------------------------------------------------------
* Unit cells
* ----------------------------------------------------------------------------
* Each unit steers 50 uA to the Q pair when its bit is high and to the I
* pair when low. Per unit: tail of half a bias unit, 1 um switches that
* stay in triode and 0.5 um pairs for a wide linear range.

* unit 0
xm_w0_p    wb0 w0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_w0_n    wb0 w0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_t0      t0 vb ts vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
+          ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_si0     si0 wb0 t0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+          ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sq0     sq0 w0 t0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+          ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_ip0     on ia_p si0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_in0     op ia_n si0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_qp0     on qa_p sq0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_qn0     op qa_n sq0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58

* unit 1
xm_w1_p    wb1 w1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_w1_n    wb1 w1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_t1      t1 vb ts vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
+          ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_si1     si1 wb1 t1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+          ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sq1     sq1 w1 t1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+          ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_ip1     on ia_p si1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_in1     op ia_n si1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_qp1     on qa_p sq1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_qn1     op qa_n sq1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58

* unit 2
xm_w2_p    wb2 w2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_w2_n    wb2 w2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_t2      t2 vb ts vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
+          ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_si2     si2 wb2 t2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+          ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sq2     sq2 w2 t2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+          ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_ip2     on ia_p si2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_in2     op ia_n si2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_qp2     on qa_p sq2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_qn2     op qa_n sq2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58

* unit 3
xm_w3_p    wb3 w3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_w3_n    wb3 w3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_t3      t3 vb ts vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
+          ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_si3     si3 wb3 t3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+          ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sq3     sq3 w3 t3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+          ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_ip3     on ia_p si3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_in3     op ia_n si3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_qp3     on qa_p sq3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_qn3     op qa_n sq3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58

* unit 4
xm_w4_p    wb4 w4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_w4_n    wb4 w4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_t4      t4 vb ts vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
+          ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_si4     si4 wb4 t4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+          ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sq4     sq4 w4 t4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+          ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_ip4     on ia_p si4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_in4     op ia_n si4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_qp4     on qa_p sq4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_qn4     op qa_n sq4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58

* unit 5
xm_w5_p    wb5 w5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_w5_n    wb5 w5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_t5      t5 vb ts vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
+          ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_si5     si5 wb5 t5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+          ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sq5     sq5 w5 t5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+          ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_ip5     on ia_p si5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_in5     op ia_n si5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_qp5     on qa_p sq5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_qn5     op qa_n sq5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58

* unit 6
xm_w6_p    wb6 w6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_w6_n    wb6 w6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_t6      t6 vb ts vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
+          ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_si6     si6 wb6 t6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+          ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sq6     sq6 w6 t6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+          ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_ip6     on ia_p si6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_in6     op ia_n si6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_qp6     on qa_p sq6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_qn6     op qa_n sq6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58

* unit 7
xm_w7_p    wb7 w7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_w7_n    wb7 w7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_t7      t7 vb ts vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
+          ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_si7     si7 wb7 t7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+          ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sq7     sq7 w7 t7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+          ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_ip7     on ia_p si7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_in7     op ia_n si7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_qp7     on qa_p sq7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_qn7     op qa_n sq7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58

* unit 8
xm_w8_p    wb8 w8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_w8_n    wb8 w8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_t8      t8 vb ts vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
+          ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_si8     si8 wb8 t8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+          ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sq8     sq8 w8 t8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+          ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_ip8     on ia_p si8 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_in8     op ia_n si8 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_qp8     on qa_p sq8 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_qn8     op qa_n sq8 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58

* unit 9
xm_w9_p    wb9 w9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_w9_n    wb9 w9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_t9      t9 vb ts vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
+          ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_si9     si9 wb9 t9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+          ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sq9     sq9 w9 t9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+          ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_ip9     on ia_p si9 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_in9     op ia_n si9 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_qp9     on qa_p sq9 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_qn9     op qa_n sq9 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58

* unit 10
xm_w10_p   wb10 w10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_w10_n   wb10 w10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_t10     t10 vb ts vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
+          ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_si10    si10 wb10 t10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+          ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sq10    sq10 w10 t10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+          ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_ip10    on ia_p si10 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_in10    op ia_n si10 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_qp10    on qa_p sq10 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_qn10    op qa_n sq10 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58

* unit 11
xm_w11_p   wb11 w11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_w11_n   wb11 w11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_t11     t11 vb ts vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
+          ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_si11    si11 wb11 t11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+          ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sq11    sq11 w11 t11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+          ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_ip11    on ia_p si11 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_in11    op ia_n si11 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_qp11    on qa_p sq11 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_qn11    op qa_n sq11 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58

* unit 12
xm_w12_p   wb12 w12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_w12_n   wb12 w12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_t12     t12 vb ts vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
+          ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_si12    si12 wb12 t12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+          ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sq12    sq12 w12 t12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+          ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_ip12    on ia_p si12 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_in12    op ia_n si12 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_qp12    on qa_p sq12 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_qn12    op qa_n sq12 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58

* unit 13
xm_w13_p   wb13 w13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_w13_n   wb13 w13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_t13     t13 vb ts vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
+          ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_si13    si13 wb13 t13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+          ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sq13    sq13 w13 t13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+          ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_ip13    on ia_p si13 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_in13    op ia_n si13 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_qp13    on qa_p sq13 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_qn13    op qa_n sq13 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58

* unit 14
xm_w14_p   wb14 w14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_w14_n   wb14 w14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_t14     t14 vb ts vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
+          ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_si14    si14 wb14 t14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+          ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sq14    sq14 w14 t14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+          ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_ip14    on ia_p si14 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_in14    op ia_n si14 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_qp14    on qa_p sq14 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_qn14    op qa_n sq14 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58

* unit 15
xm_w15_p   wb15 w15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_w15_n   wb15 w15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_t15     t15 vb ts vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
+          ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_si15    si15 wb15 t15 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+          ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sq15    sq15 w15 t15 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+          ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_ip15    on ia_p si15 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_in15    op ia_n si15 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_qp15    on qa_p sq15 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_qn15    op qa_n sq15 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+          ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* 1 kohm at 0.4 mA per side puts the summing nodes near VDD - 0.4 V
xr_load_p  vdd op vss sky130_fd_pr__res_high_po w=1.41 l=3.26
xr_load_n  vdd on vss sky130_fd_pr__res_high_po w=1.41 l=3.26

c_op       op vss 20f
c_on       on vss 20f

* ----------------------------------------------------------------------------
* CML to CMOS
* ----------------------------------------------------------------------------
* Two AC-coupled inverter stages, each biased at its own trip point by a
* feedback resistor. With a replica bias instead, most slices stopped
* toggling in a tt mismatch run. With en low the first stage's heads open
* and its outputs are pulled low, the second stage's inputs are pulled low
* and its feedback opened, which leaves ck and ckb low and draws no current.
xc_cc_ck   on ac_ck       sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc_cc_ckb  op ac_ckb       sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* long feedback resistors load the inputs little at 800 MHz
xr_fb_ck   b_ck ac_ck vss sky130_fd_pr__res_high_po w=0.35 l=30
xr_fb_ckb  b_ckb ac_ckb vss sky130_fd_pr__res_high_po w=0.35 l=30

* Wide heads drop little. A first stage of 2 um and 1 um swings b_ck by
* 1.2 V at tt.
xm_h_ck    h_ck en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+          ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_h_ckb   h_ckb en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+          ad=1.16 as=1.16 pd=8.58 ps=8.58

* Low-Vt first inverters, the PMOS at its 0.35 um minimum. Standard devices
* carried 2.4 uA at the trip point at ss, 1.71 V and -40 C and gained 0.9 at
* 800 MHz, so the CDR clocks stopped near code 8 of each quadrant.
xm_a_ck_p  b_ck ac_ck h_ck vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+          ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_a_ck_n  b_ck ac_ck vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+          ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_a_ckb_p b_ckb ac_ckb h_ckb vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+          ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_a_ckb_n b_ckb ac_ckb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+          ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_o_ck    b_ck en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_o_ckb   b_ckb en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42

c_ac_ck    ac_ck vss 3f
c_ac_ckb   ac_ckb vss 3f

* The second stage was driven from b_ck directly. Its nfet alone set the
* rising ck edge against the slow rise of b_ck (2.6 ps for 10 mV at tt), and
* any offset of the first stage passed on, so the ck to ckb spacing spread
* by 9 to 11 ps sigma under mismatch.
* about 75 fF, one and a half times the second stage's gates
xc_cc2_ck  b_ck g_ck      sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc_cc2_ckb b_ckb g_ckb    sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* as the first stage's
xr_fb2_ck  c_ck r_ck vss  sky130_fd_pr__res_high_po w=0.35 l=30
xr_fb2_ckb c_ckb r_ckb vss sky130_fd_pr__res_high_po w=0.35 l=30

* The feedback opens with en low while the inputs are held low, so c_ck
* rests high with no current in the resistor, and g_ck cannot be pushed
* above vdd when b_ck leaves ground at the next enable. The switch passes
* mid-rail, so it is a low-Vt transmission gate. A minimum nfet alone was
* left barely on by its Vt spread and body effect, the loop then never
* settled, and the spacing spread by 20 ps sigma in a trial mismatch run.
xm_s_ck_n  r_ck en g_ck vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+          ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_s_ck_p  r_ck en_b g_ck vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+          ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_s_ckb_n r_ckb en g_ckb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+          ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_s_ckb_p r_ckb en_b g_ckb vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+          ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum, as it only holds the input low
xm_z_ck    g_ck en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_z_ckb   g_ckb en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Clock drivers
* ----------------------------------------------------------------------------
* Each device is one wide gate rather than m parallel copies. The kit's
* mismatch model scales with w and mult but not with m, so m copies drew the
* Vt spread of a single copy in mismatch runs.

* The nfet is 8 um for the Vt spread of the device that sets the rising ck
* edge. The pfet is twice as wide to put the trip point near mid-rail, as the
* feedback holds the input at the mean of c_ck, and with an 8 um pfet the ck
* high time reached 54.8 % at ss.
xm_c_ck_p  c_ck g_ck vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15
+          ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_c_ck_n  c_ck g_ck vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
+          ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_c_ckb_p c_ckb g_ckb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15
+          ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_c_ckb_n c_ckb g_ckb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
+          ad=2.32 as=2.32 pd=16.58 ps=16.58

* fan-out of about four into the slicer, deserialiser and route
xm_d_ck_p  ck c_ck vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15
+          ad=3.48 as=3.48 pd=24.58 ps=24.58
xm_d_ck_n  ck c_ck vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15
+          ad=1.74 as=1.74 pd=12.58 ps=12.58
xm_d_ckb_p ckb c_ckb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15
+          ad=3.48 as=3.48 pd=24.58 ps=24.58
xm_d_ckb_n ckb c_ckb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15
+          ad=1.74 as=1.74 pd=12.58 ps=12.58

* driver outputs within the slice
c_ck       ck vss 10f
c_ckb      ckb vss 10f

.ends pi_slice
