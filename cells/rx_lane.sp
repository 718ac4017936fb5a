* ============================================================================
* rx_lane.sp                  Receiver lane, pad to word
* ============================================================================

* The lane's top level is flat, and every bench that includes it drives these
* nets by name. ngspice maps only the first 100 ports of a subcircuit call
* and leaves the rest floating without a message, and the lane has 112.
*
* Ports
*   pad_p pad_n                      line input
*   ck_i_p ck_i_n ck_q_p ck_q_n      800 MHz quadrature clocks
*   ibias                            100 uA reference, sunk by the lane
*   pi_cdr_w0..15 pi_cdr_sgn_i/q     CDR interpolator control
*   pi_scan_w0..15 pi_scan_sgn_i/q   scan interpolator control
*   trim_d0_tp0..6 trim_d0_tn0..6    slicer trim enables, active low,
*   .. trim_s_tp0..6 trim_s_tn0..6   decoded in the logic
*   dac_code0..6                     scan threshold, 64 is zero
*   ctle_en scan_en scan_sel0..2     calibration, scan path and scan load select
*   word0..19 clk200                 deserialised words and their clock
*   vdd vss                          supply

* front end: termination, both CTLE stages and the bias, pads to sl_p/sl_n
.include rx_front.sp

* quadrature buffers
xbufi  ck_i_p ck_i_n ci_p ci_n vdd vbn vdd vss iq_buf
xbufq  ck_q_p ck_q_n cq_p cq_n vdd vbn vdd vss iq_buf

* The scan pair has buffers of its own, because its sign switches on shared
* buses moved the CDR clock edges by up to 17 ps at a quadrant crossing.
xbufsi ck_i_p ck_i_n scan_i_p scan_i_n scan_en vbs vdd vss iq_buf
xbufsq ck_q_p ck_q_n scan_q_p scan_q_n scan_en vbs vdd vss iq_buf

* CDR interpolator, second slice on (Q, -I)
xpi_d  ci_p ci_n cq_p cq_n pi_cdr_w0 pi_cdr_w1 pi_cdr_w2 pi_cdr_w3 pi_cdr_w4 pi_cdr_w5 pi_cdr_w6
+ pi_cdr_w7 pi_cdr_w8 pi_cdr_w9 pi_cdr_w10 pi_cdr_w11 pi_cdr_w12
+ pi_cdr_w13 pi_cdr_w14 pi_cdr_w15 pi_cdr_sgn_i pi_cdr_sgn_q vdd vbn ck_d
+ ckb_d vdd vss pi_slice
xpi_e  cq_p cq_n ci_n ci_p pi_cdr_w0 pi_cdr_w1 pi_cdr_w2 pi_cdr_w3 pi_cdr_w4 pi_cdr_w5 pi_cdr_w6
+ pi_cdr_w7 pi_cdr_w8 pi_cdr_w9 pi_cdr_w10 pi_cdr_w11 pi_cdr_w12
+ pi_cdr_w13 pi_cdr_w14 pi_cdr_w15 pi_cdr_sgn_i pi_cdr_sgn_q vdd vbn ck_e
+ ckb_e vdd vss pi_slice

* scan interpolator
xpi_s  scan_i_p scan_i_n scan_q_p scan_q_n pi_scan_w0 pi_scan_w1 pi_scan_w2 pi_scan_w3 pi_scan_w4 pi_scan_w5
+ pi_scan_w6 pi_scan_w7 pi_scan_w8 pi_scan_w9 pi_scan_w10 pi_scan_w11
+ pi_scan_w12 pi_scan_w13 pi_scan_w14 pi_scan_w15 pi_scan_sgn_i
+ pi_scan_sgn_q scan_en vbs ck_s ckb_s vdd vss pi_slice
xpi_sq scan_q_p scan_q_n scan_i_n scan_i_p pi_scan_w0 pi_scan_w1 pi_scan_w2 pi_scan_w3 pi_scan_w4 pi_scan_w5
+ pi_scan_w6 pi_scan_w7 pi_scan_w8 pi_scan_w9 pi_scan_w10 pi_scan_w11
+ pi_scan_w12 pi_scan_w13 pi_scan_w14 pi_scan_w15 pi_scan_sgn_i
+ pi_scan_sgn_q scan_en vbs ck_sq ckb_sq vdd vss pi_slice

* slicers
xsa_d0 sl_p sl_n vmid vmid ck_d trim_d0_tp0 trim_d0_tp1 trim_d0_tp2 trim_d0_tp3 trim_d0_tp4 trim_d0_tp5 trim_d0_tp6
+ trim_d0_tn0 trim_d0_tn1 trim_d0_tn2 trim_d0_tn3 trim_d0_tn4 trim_d0_tn5 trim_d0_tn6
+ q_d0 qb_d0 vdd vss strongarm
xsa_d1 sl_p sl_n vmid vmid ckb_d trim_d1_tp0 trim_d1_tp1 trim_d1_tp2 trim_d1_tp3 trim_d1_tp4 trim_d1_tp5 trim_d1_tp6
+ trim_d1_tn0 trim_d1_tn1 trim_d1_tn2 trim_d1_tn3 trim_d1_tn4 trim_d1_tn5 trim_d1_tn6
+ q_d1 qb_d1 vdd vss strongarm
xsa_e0 sl_p sl_n vmid vmid ck_e trim_e0_tp0 trim_e0_tp1 trim_e0_tp2 trim_e0_tp3 trim_e0_tp4 trim_e0_tp5 trim_e0_tp6
+ trim_e0_tn0 trim_e0_tn1 trim_e0_tn2 trim_e0_tn3 trim_e0_tn4 trim_e0_tn5 trim_e0_tn6
+ q_e0 qb_e0 vdd vss strongarm
xsa_e1 sl_p sl_n vmid vmid ckb_e trim_e1_tp0 trim_e1_tp1 trim_e1_tp2 trim_e1_tp3 trim_e1_tp4 trim_e1_tp5 trim_e1_tp6
+ trim_e1_tn0 trim_e1_tn1 trim_e1_tn2 trim_e1_tn3 trim_e1_tn4 trim_e1_tn5 trim_e1_tn6
+ q_e1 qb_e1 vdd vss strongarm
xsa_s  sl_p sl_n vth_p vth_n ck_s trim_s_tp0 trim_s_tp1 trim_s_tp2 trim_s_tp3 trim_s_tp4 trim_s_tp5 trim_s_tp6
+ trim_s_tn0 trim_s_tn1 trim_s_tn2 trim_s_tn3 trim_s_tn4 trim_s_tn5 trim_s_tn6 q_s qb_s
+ vdd vss strongarm

* scan threshold
xdac   dac_code0 dac_code1 dac_code2 dac_code3 dac_code4 dac_code5 dac_code6
+ vbr vth_p vth_n vmid vdd vss th_dac

* deserialiser
xdes   q_d0 q_d1 q_e0 q_e1 q_s ck_d ckb_d ck_e ckb_e ck_sq ckb_sq scan_sel0 scan_sel1 scan_sel2 word0 word1 word2 word3 word4 word5 word6
+ word7 word8 word9 word10 word11 word12 word13 word14 word15 word16
+ word17 word18 word19 clk200 vdd vss deser

* top-level routing, estimated
c_ck_d   ck_d   vss 20f
c_ckb_d  ckb_d  vss 20f
c_ck_e   ck_e   vss 20f
c_ckb_e  ckb_e  vss 20f
c_ck_s   ck_s   vss 10f
c_ck_sq  ck_sq  vss 15f
c_ckb_sq ckb_sq vss 15f
c_q_d0   q_d0   vss 10f
c_q_d1   q_d1   vss 10f
c_q_e0   q_e0   vss 10f
c_q_e1   q_e1   vss 10f
c_q_s    q_s    vss 10f
c_vmid   vmid   vss 30f
c_vth_p  vth_p  vss 10f
c_vth_n  vth_n  vss 10f

* scan pair clock loads
* Only ck_s and ckb_sq clock anything, but ck_sq carries a dummy slicer and
* ckb_s a copy of the deserialiser pin and route on ckb_sq, so that sq - s is
* a quarter period on both edges. The dummy's inputs sit on vmid, where its
* kickback is common mode to the data slicers' threshold pairs.
xsa_dum vmid vmid vmid vmid ck_sq vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd q_dum qb_dum vdd vss strongarm
c_ckb_s  ckb_s  vss 25f
