* ============================================================================
* strongarm.sp                StrongARM slicer with offset trim
* ============================================================================

.subckt strongarm in_p in_n th_p th_n ck trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ q qb vdd vss

* ----------------------------------------------------------------------------
* Integrating stage
* ----------------------------------------------------------------------------
* clocked tail, wide so the pair sets the current at ss
xtail     src    ck     vss    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
* input pair, width set by offset against trim range
xin_p     di_p   in_p   src    vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4
+ ad=1.16 as=1.74 pd=9.16 ps=13.74
xin_n     di_n   in_n   src    vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4
+ ad=1.16 as=1.74 pd=9.16 ps=13.74
* threshold pair at half width, th_p opposes in_p
xth_n     di_p   th_n   src    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
xth_p     di_n   th_p   src    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16

* Integrating load
* The fixed MIM sets the trim step. The unit switch adds about 0.5 fF, so
* the drain node needs about 60 fF in all for a step near 1.5 mV.
xmim_p   di_p   vss    sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xmim_n   di_n   vss    sky130_fd_pr__cap_mim_m3_1 w=5 l=5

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

* drain node precharge
* Wide because the drain node and an enabled trim array must be back at
* vdd within the low half period at ss, or the trim loses range.
xpd_p     di_p   ck     vdd    vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xpd_n     di_n   ck     vdd    vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* ----------------------------------------------------------------------------
* Offset trim
* ----------------------------------------------------------------------------
* sign decode
* trim6 = 0 loads di_p and moves the offset positive, trim6 = 1 loads di_n.
xsgn     trim6  vss vss vdd vdd sign_b sky130_fd_sc_hd__inv_1
xdp0     trim0 sign_b vss vss vdd vdd en_p0 sky130_fd_sc_hd__nand2_1
xdn0     trim0 trim6  vss vss vdd vdd en_n0 sky130_fd_sc_hd__nand2_1
xdp1     trim1 sign_b vss vss vdd vdd en_p1 sky130_fd_sc_hd__nand2_1
xdn1     trim1 trim6  vss vss vdd vdd en_n1 sky130_fd_sc_hd__nand2_1
xdp2     trim2 sign_b vss vss vdd vdd en_p2 sky130_fd_sc_hd__nand2_1
xdn2     trim2 trim6  vss vss vdd vdd en_n2 sky130_fd_sc_hd__nand2_1
xdp3     trim3 sign_b vss vss vdd vdd en_p3 sky130_fd_sc_hd__nand2_1
xdn3     trim3 trim6  vss vss vdd vdd en_n3 sky130_fd_sc_hd__nand2_1
xdp4     trim4 sign_b vss vss vdd vdd en_p4 sky130_fd_sc_hd__nand2_1
xdn4     trim4 trim6  vss vss vdd vdd en_n4 sky130_fd_sc_hd__nand2_1
xdp5     trim5 sign_b vss vss vdd vdd en_p5 sky130_fd_sc_hd__nand2_1
xdn5     trim5 trim6  vss vss vdd vdd en_n5 sky130_fd_sc_hd__nand2_1

* binary switch arrays
* Each unit is a minimum pfet whose channel and floating source form the
* capacitor. A pfet is used because it passes the drain node from vdd down,
* where an nfet would only join late in the integration.
xswp0     di_p   en_p0  tc_p0  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswn0     di_n   en_n0  tc_n0  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswp1     di_p   en_p1  tc_p1  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=2 m=2
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswn1     di_n   en_n1  tc_n1  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=2 m=2
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswp2     di_p   en_p2  tc_p2  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=4 m=4
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswn2     di_n   en_n2  tc_n2  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=4 m=4
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswp3     di_p   en_p3  tc_p3  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=8 m=8
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswn3     di_n   en_n3  tc_n3  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=8 m=8
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswp4     di_p   en_p4  tc_p4  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=16 m=16
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswn4     di_n   en_n4  tc_n4  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=16 m=16
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswp5     di_p   en_p5  tc_p5  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=32 m=32
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswn5     di_n   en_n5  tc_n5  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=32 m=32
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
c_di_p    di_p    vss 3f
c_di_n    di_n    vss 3f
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
* enable line
c_en_p0   en_p0   vss 1f
c_en_n0   en_n0   vss 1f
c_en_p1   en_p1   vss 1f
c_en_n1   en_n1   vss 1f
c_en_p2   en_p2   vss 1f
c_en_n2   en_n2   vss 1f
c_en_p3   en_p3   vss 1f
c_en_n3   en_n3   vss 1f
c_en_p4   en_p4   vss 1f
c_en_n4   en_n4   vss 1f
c_en_p5   en_p5   vss 1f
c_en_n5   en_n5   vss 1f

.ends strongarm
