* ============================================================================
* strongarm.sp                StrongARM slicer with capacitive offset trim
* ============================================================================

.subckt strongarm in_p in_n th_p th_n ck trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ q qb vdd vss

* ----------------------------------------------------------------------------
* Integrating stage
* ----------------------------------------------------------------------------
* clocked tail, wide so that the pair sets the current at ss
xtail     src    ck     vss    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
* input pair, width set by its Vt mismatch against the trim range
xin_p     di_p   in_p   src    vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4
+ ad=1.16 as=1.74 pd=9.16 ps=13.74
xin_n     di_n   in_n   src    vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4
+ ad=1.16 as=1.74 pd=9.16 ps=13.74
* threshold pair at half width, th_p opposes in_p
xth_n     di_p   th_n   src    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
xth_p     di_n   th_p   src    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16

* ----------------------------------------------------------------------------
* Regenerative stage and precharge
* ----------------------------------------------------------------------------
* cross-coupled nfets, sized for regeneration into the drain nodes
xrn_p     ro_p   ro_n   di_p   vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xrn_n     ro_n   ro_p   di_n   vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
* cross-coupled pfets
xrp_p     ro_p   ro_n   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xrp_n     ro_n   ro_p   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
* output precharge
xpr_p     ro_p   ck     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr_n     ro_n   ck     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* drain node precharge, restores about 30 fF well inside the low phase
xpd_p     di_p   ck     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xpd_n     di_n   ck     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58

* ----------------------------------------------------------------------------
* Offset trim
* ----------------------------------------------------------------------------
* sign decode
* trim6 = 0 pulls the en_a lines low and moves the offset positive.
* Each enable line is driven by the output inverter of an or2b cell, so
* its pull-up does not depend on the sign. With NAND2 drivers the drain
* nodes kicked the enable lines unequally, and code zero moved by 7 mV
* with the sign bit.
xsgn      trim6  vss vss vdd vdd sign_b sky130_fd_sc_hd__inv_1
xda0      trim6  trim0 vss vss vdd vdd en_a0 sky130_fd_sc_hd__or2b_1
xdb0      sign_b trim0 vss vss vdd vdd en_b0 sky130_fd_sc_hd__or2b_1
xda1      trim6  trim1 vss vss vdd vdd en_a1 sky130_fd_sc_hd__or2b_1
xdb1      sign_b trim1 vss vss vdd vdd en_b1 sky130_fd_sc_hd__or2b_1
xda2      trim6  trim2 vss vss vdd vdd en_a2 sky130_fd_sc_hd__or2b_1
xdb2      sign_b trim2 vss vss vdd vdd en_b2 sky130_fd_sc_hd__or2b_1
xda3      trim6  trim3 vss vss vdd vdd en_a3 sky130_fd_sc_hd__or2b_1
xdb3      sign_b trim3 vss vss vdd vdd en_b3 sky130_fd_sc_hd__or2b_1
xda4      trim6  trim4 vss vss vdd vdd en_a4 sky130_fd_sc_hd__or2b_1
xdb4      sign_b trim4 vss vss vdd vdd en_b4 sky130_fd_sc_hd__or2b_1
xda5      trim6  trim5 vss vss vdd vdd en_a5 sky130_fd_sc_hd__or2b_1
xdb5      sign_b trim5 vss vss vdd vdd en_b5 sky130_fd_sc_hd__or2b_1

* trim varactors
* Each bit is a pair of nfet varactors, gate on a drain node and channel on
* an active-low enable. An enabled bit loads one drain node with the large
* device and the other with a minimum one, so the trim step is set by the
* width difference alone and the overlap and junction terms cancel.
* Bit widths were fitted in simulation because the offset grows less than
* linearly with the added capacitance.
* bit 0, large device 0.585 um
xvl_p0    en_a0  di_p   en_a0  vss  sky130_fd_pr__nfet_01v8 w=0.585 l=0.15 nf=1
+ ad=0.1696 as=0.1696 pd=1.75 ps=1.75
xvs_n0    en_a0  di_n   en_a0  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvl_n0    en_b0  di_n   en_b0  vss  sky130_fd_pr__nfet_01v8 w=0.585 l=0.15 nf=1
+ ad=0.1696 as=0.1696 pd=1.75 ps=1.75
xvs_p0    en_b0  di_p   en_b0  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 1, large device 0.775 um
xvl_p1    en_a1  di_p   en_a1  vss  sky130_fd_pr__nfet_01v8 w=0.775 l=0.15 nf=1
+ ad=0.2247 as=0.2247 pd=2.13 ps=2.13
xvs_n1    en_a1  di_n   en_a1  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvl_n1    en_b1  di_n   en_b1  vss  sky130_fd_pr__nfet_01v8 w=0.775 l=0.15 nf=1
+ ad=0.2247 as=0.2247 pd=2.13 ps=2.13
xvs_p1    en_b1  di_p   en_b1  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 2, large device 1.155 um
xvl_p2    en_a2  di_p   en_a2  vss  sky130_fd_pr__nfet_01v8 w=1.155 l=0.15 nf=1
+ ad=0.3349 as=0.3349 pd=2.89 ps=2.89
xvs_n2    en_a2  di_n   en_a2  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvl_n2    en_b2  di_n   en_b2  vss  sky130_fd_pr__nfet_01v8 w=1.155 l=0.15 nf=1
+ ad=0.3349 as=0.3349 pd=2.89 ps=2.89
xvs_p2    en_b2  di_p   en_b2  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 3, large device 1.920 um
xvl_p3    en_a3  di_p   en_a3  vss  sky130_fd_pr__nfet_01v8 w=1.92 l=0.15 nf=1
+ ad=0.5568 as=0.5568 pd=4.42 ps=4.42
xvs_n3    en_a3  di_n   en_a3  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvl_n3    en_b3  di_n   en_b3  vss  sky130_fd_pr__nfet_01v8 w=1.92 l=0.15 nf=1
+ ad=0.5568 as=0.5568 pd=4.42 ps=4.42
xvs_p3    en_b3  di_p   en_b3  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 4, large device 3.470 um
xvl_p4    en_a4  di_p   en_a4  vss  sky130_fd_pr__nfet_01v8 w=3.47 l=0.15 nf=1
+ ad=1.006 as=1.006 pd=7.52 ps=7.52
xvs_n4    en_a4  di_n   en_a4  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvl_n4    en_b4  di_n   en_b4  vss  sky130_fd_pr__nfet_01v8 w=3.47 l=0.15 nf=1
+ ad=1.006 as=1.006 pd=7.52 ps=7.52
xvs_p4    en_b4  di_p   en_b4  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 5, large device 7.170 um
xvl_p5    en_a5  di_p   en_a5  vss  sky130_fd_pr__nfet_01v8 w=7.17 l=0.15 nf=2
+ ad=1.04 as=2.079 pd=7.75 ps=15.5
xvs_n5    en_a5  di_n   en_a5  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvl_n5    en_b5  di_n   en_b5  vss  sky130_fd_pr__nfet_01v8 w=7.17 l=0.15 nf=2
+ ad=1.04 as=2.079 pd=7.75 ps=15.5
xvs_p5    en_b5  di_p   en_b5  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Output latch
* ----------------------------------------------------------------------------
* isolation inverters
* Small first inverters keep the NAND state off the regenerative nodes.
* Without them the last decision shifted the offset by several mV.
xiap_n    s_p    ro_p   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiap_p    s_p    ro_p   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xibp_n    sb_p   s_p    vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xibp_p    sb_p   s_p    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xian_n    s_n    ro_n   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xian_p    s_n    ro_n   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xibn_n    sb_n   s_n    vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xibn_p    sb_n   s_n    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* NAND SR latch
* Each NAND drives its output pin, one flop D pin and wire.
xq_pa     q      sb_p   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xq_pb     q      qb     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xq_na     q      sb_p   q_s    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xq_nb     q_s    qb     vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xqb_pa    qb     sb_n   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xqb_pb    qb     q      vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xqb_na    qb     sb_n   qb_s   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xqb_nb    qb_s   q      vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* tail to pairs
c_src     src     vss 2f
* pair drains to trim array
c_di_p    di_p    vss 4f
c_di_n    di_n    vss 4f
* regenerative node
c_ro_p    ro_p    vss 2f
c_ro_n    ro_n    vss 2f
* latch input
c_s_p     s_p     vss 1f
c_s_n     s_n     vss 1f
c_sb_p    sb_p    vss 1f
c_sb_n    sb_n    vss 1f
* latch cross-coupling
c_q       q       vss 1f
c_qb      qb      vss 1f
* sign line
c_sign_b  sign_b  vss 2f
* enable lines
c_en_a0   en_a0   vss 1f
c_en_b0   en_b0   vss 1f
c_en_a1   en_a1   vss 1f
c_en_b1   en_b1   vss 1f
c_en_a2   en_a2   vss 1f
c_en_b2   en_b2   vss 1f
c_en_a3   en_a3   vss 1f
c_en_b3   en_b3   vss 1f
c_en_a4   en_a4   vss 1f
c_en_b4   en_b4   vss 1f
c_en_a5   en_a5   vss 1f
c_en_b5   en_b5   vss 1f

.ends strongarm
