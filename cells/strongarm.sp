* ============================================================================
* strongarm.sp                StrongARM slicer with capacitive offset trim
* ============================================================================

.subckt strongarm in_p in_n th_p th_n ck tp0 tp1 tp2 tp3 tp4 tp5 tp6
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 q qb vdd vss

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
* At 1 um the output that had fallen was still 22 mV short of its mirror at
* the end of reset at ss, so the next decision leaned towards the last one.
xpr_p     ro_p   ck     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr_n     ro_n   ck     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* drain node precharge, restores the drawn drain node with the trim array's
* largest load to within a few mV of vdd in the low phase at ss
xpd_p     di_p   ck     vdd    vdd  sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2
+ ad=0.87 as=1.74 pd=6.58 ps=13.16
xpd_n     di_n   ck     vdd    vdd  sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2
+ ad=0.87 as=1.74 pd=6.58 ps=13.16

* ----------------------------------------------------------------------------
* Offset trim
* ----------------------------------------------------------------------------
* Each line is an active-low enable from the logic. An enabled line inverts a
* large nfet varactor on one drain node and a 0.42 um one on the other, so the
* trim weight is set by the width difference alone and the overlap and
* junction terms cancel. tp lines load di_p, which raises the threshold.
* Lines 0 to 3 are binary and lines 4 to 6 a thermometer of 16 units each.
* Widths were fitted in simulation, because each enabled line adds
* common-mode load and the offset grows less than linearly with it.
* Every varactor is 0.2 um long, not the minimum 0.15 um. The drawn drain
* node wiring dilutes the trim, and the longer gate scales every weight by
* l, which keeps the fitted ratios.
* line 0, weight 1
xvl_p0    tp0    di_p   tp0    vss  sky130_fd_pr__nfet_01v8 w=0.635 l=0.2 nf=1
+ ad=0.1841 as=0.1841 pd=1.85 ps=1.85
xvs_n0    tp0    di_n   tp0    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvl_n0    tn0    di_n   tn0    vss  sky130_fd_pr__nfet_01v8 w=0.635 l=0.2 nf=1
+ ad=0.1841 as=0.1841 pd=1.85 ps=1.85
xvs_p0    tn0    di_p   tn0    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* line 1, weight 2
xvl_p1    tp1    di_p   tp1    vss  sky130_fd_pr__nfet_01v8 w=0.85 l=0.2 nf=1
+ ad=0.2465 as=0.2465 pd=2.28 ps=2.28
xvs_n1    tp1    di_n   tp1    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvl_n1    tn1    di_n   tn1    vss  sky130_fd_pr__nfet_01v8 w=0.85 l=0.2 nf=1
+ ad=0.2465 as=0.2465 pd=2.28 ps=2.28
xvs_p1    tn1    di_p   tn1    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* line 2, weight 4
xvl_p2    tp2    di_p   tp2    vss  sky130_fd_pr__nfet_01v8 w=1.345 l=0.2 nf=1
+ ad=0.39 as=0.39 pd=3.27 ps=3.27
xvs_n2    tp2    di_n   tp2    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvl_n2    tn2    di_n   tn2    vss  sky130_fd_pr__nfet_01v8 w=1.345 l=0.2 nf=1
+ ad=0.39 as=0.39 pd=3.27 ps=3.27
xvs_p2    tn2    di_p   tn2    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* line 3, weight 8
xvl_p3    tp3    di_p   tp3    vss  sky130_fd_pr__nfet_01v8 w=2.05 l=0.2 nf=1
+ ad=0.5945 as=0.5945 pd=4.68 ps=4.68
xvs_n3    tp3    di_n   tp3    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvl_n3    tn3    di_n   tn3    vss  sky130_fd_pr__nfet_01v8 w=2.05 l=0.2 nf=1
+ ad=0.5945 as=0.5945 pd=4.68 ps=4.68
xvs_p3    tn3    di_p   tn3    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* line 4, weight 16
xvl_p4    tp4    di_p   tp4    vss  sky130_fd_pr__nfet_01v8 w=3.8 l=0.2 nf=1
+ ad=1.102 as=1.102 pd=8.18 ps=8.18
xvs_n4    tp4    di_n   tp4    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvl_n4    tn4    di_n   tn4    vss  sky130_fd_pr__nfet_01v8 w=3.8 l=0.2 nf=1
+ ad=1.102 as=1.102 pd=8.18 ps=8.18
xvs_p4    tn4    di_p   tn4    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* line 5, weight 16
xvl_p5    tp5    di_p   tp5    vss  sky130_fd_pr__nfet_01v8 w=3.59 l=0.2 nf=1
+ ad=1.0411 as=1.0411 pd=7.76 ps=7.76
xvs_n5    tp5    di_n   tp5    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvl_n5    tn5    di_n   tn5    vss  sky130_fd_pr__nfet_01v8 w=3.59 l=0.2 nf=1
+ ad=1.0411 as=1.0411 pd=7.76 ps=7.76
xvs_p5    tn5    di_p   tn5    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* line 6, weight 16
xvl_p6    tp6    di_p   tp6    vss  sky130_fd_pr__nfet_01v8 w=3.485 l=0.2 nf=1
+ ad=1.0106 as=1.0106 pd=7.55 ps=7.55
xvs_n6    tp6    di_n   tp6    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvl_n6    tn6    di_n   tn6    vss  sky130_fd_pr__nfet_01v8 w=3.485 l=0.2 nf=1
+ ad=1.0106 as=1.0106 pd=7.55 ps=7.55
xvs_p6    tn6    di_p   tn6    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* local line decoupling
* About 0.2 pF on every line, because the varactors' channel charge would
* otherwise bounce a line driven from the logic and move the trim weight.
xc_tp0    tp0    vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc_tp1    tp1    vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc_tp2    tp2    vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc_tp3    tp3    vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc_tp4    tp4    vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc_tp5    tp5    vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc_tp6    tp6    vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc_tn0    tn0    vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc_tn1    tn1    vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc_tn2    tn2    vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc_tn3    tn3    vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc_tn4    tn4    vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc_tn5    tn5    vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc_tn6    tn6    vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ----------------------------------------------------------------------------
* Output latch
* ----------------------------------------------------------------------------
* isolation inverters
* Small first inverters keep the NAND state off the regenerative nodes.
* Without them the last decision shifted the offset by several mV. They were
* widened by half, because the drawn latch input wiring slowed the decision
* at ss.
xiap_n    s_p    ro_p   vss    vss  sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1
+ ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xiap_p    s_p    ro_p   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 nf=1
+ ad=0.5481 as=0.5481 pd=4.36 ps=4.36
xibp_n    sb_p   s_p    vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xibp_p    sb_p   s_p    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xian_n    s_n    ro_n   vss    vss  sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1
+ ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xian_p    s_n    ro_n   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 nf=1
+ ad=0.5481 as=0.5481 pd=4.36 ps=4.36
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

.ends strongarm
