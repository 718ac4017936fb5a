* ============================================================================
* th_dac.sp                   Threshold DAC on a CTLE replica
* ============================================================================

.subckt th_dac code0 code1 code2 code3 code4 code5 code6 vbr vth_p vth_n vmid
+ vdd vss

* ----------------------------------------------------------------------------
* Replica scale
* ----------------------------------------------------------------------------
* The ladder unit is a string of kit poly strips and a tail finger is a
* fixed share of a CTLE tail on vbr, so vmid drops from vdd as the CTLE's
* output common mode does and the step is a fixed share of the CTLE's
* I x R. ladder_l was refitted to the CTLE on vbr after the fingers were
* widened by a quarter: vmid sits +0.2, +4.9 and -3.5 mV from the CTLE's
* output common mode at tt, ss and ff. If the CTLE's load or tail changes,
* scale ladder_l with I_tail x R_load, heads included.
.param ladder_w = 0.69
.param ladder_l = 10.235

* ----------------------------------------------------------------------------
* Code buffers
* ----------------------------------------------------------------------------
* minimum inverters, DC inputs
xm_a0n   cb0    code0  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_a0p   cb0    code0  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_b0n   ct0    cb0    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_b0p   ct0    cb0    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_a1n   cb1    code1  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_a1p   cb1    code1  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_b1n   ct1    cb1    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_b1p   ct1    cb1    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_a2n   cb2    code2  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_a2p   cb2    code2  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_b2n   ct2    cb2    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_b2p   ct2    cb2    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_a3n   cb3    code3  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_a3p   cb3    code3  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_b3n   ct3    cb3    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_b3p   ct3    cb3    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_a4n   cb4    code4  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_a4p   cb4    code4  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_b4n   ct4    cb4    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_b4p   ct4    cb4    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_a5n   cb5    code5  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_a5p   cb5    code5  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_b5n   ct5    cb5    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_b5p   ct5    cb5    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_a6n   cb6    code6  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_a6p   cb6    code6  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_b6n   ct6    cb6    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_b6p   ct6    cb6    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Steering switches
* ----------------------------------------------------------------------------
* A set bit steers its finger to the vth_n side and raises vth_p - vth_n.
* 1.25 um keeps a switch's drop well inside the cascode's headroom at ss.
xm_s6p   vth_p  cb6    d6     vss  sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 m=2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xm_s6n   vth_n  ct6    d6     vss  sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 m=2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xm_s5p   vth_p  cb5    d5     vss  sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xm_s5n   vth_n  ct5    d5     vss  sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xm_s4p   p1     cb4    d4     vss  sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xm_s4n   n1     ct4    d4     vss  sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xm_s3p   p2     cb3    d3     vss  sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xm_s3n   n2     ct3    d3     vss  sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xm_s2p   p3     cb2    d2     vss  sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xm_s2n   n3     ct2    d2     vss  sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xm_s1p   p4     cb1    d1     vss  sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xm_s1n   n4     ct1    d1     vss  sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xm_s0p   p5     cb0    d0     vss  sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xm_s0n   n5     ct0    d0     vss  sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* ----------------------------------------------------------------------------
* Cascodes
* ----------------------------------------------------------------------------
* LVT at the current density of the CTLE's input pair (40 um at 0.75 mA),
* with the gate at vmid like the CTLE's second pair, so every tail sits at
* the CTLE tail's Vds whatever the output. The switches above them run from
* vdd, because switch drivers on vmid kicked it by 24 mV on each code step
* and its 50 ns recovery set the settling at ss.
xm_c6    d6     vmid   s6     vss  sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 m=2 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xm_c5    d5     vmid   s5     vss  sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xm_c4    d4     vmid   s4     vss  sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xm_c3    d3     vmid   s3     vss  sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xm_c2    d2     vmid   s2     vss  sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xm_c1    d1     vmid   s1     vss  sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xm_c0    d0     vmid   s0     vss  sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
* fixed half step, so that code 64 gives vth_p = vth_n
xm_ch    p5     vmid   sh     vss  sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08

* ----------------------------------------------------------------------------
* Tails on vbr
* ----------------------------------------------------------------------------
* 2.1 um fingers, a quarter wider than the 1.68 um that first held the CTLE
* tail's current density within 0.2 % over corners (narrower ones drift by
* +-5 %), so that the ladder and its output impedance are a fifth lower.
xm_t6    s6     vbr    vss    vss  sky130_fd_pr__nfet_01v8 w=2.1 l=0.5 m=2 ad=0.609 as=0.609 pd=4.78 ps=4.78
xm_t5    s5     vbr    vss    vss  sky130_fd_pr__nfet_01v8 w=2.1 l=0.5 ad=0.609 as=0.609 pd=4.78 ps=4.78
xm_t4    s4     vbr    vss    vss  sky130_fd_pr__nfet_01v8 w=2.1 l=0.5 ad=0.609 as=0.609 pd=4.78 ps=4.78
xm_t3    s3     vbr    vss    vss  sky130_fd_pr__nfet_01v8 w=2.1 l=0.5 ad=0.609 as=0.609 pd=4.78 ps=4.78
xm_t2    s2     vbr    vss    vss  sky130_fd_pr__nfet_01v8 w=2.1 l=0.5 ad=0.609 as=0.609 pd=4.78 ps=4.78
xm_t1    s1     vbr    vss    vss  sky130_fd_pr__nfet_01v8 w=2.1 l=0.5 ad=0.609 as=0.609 pd=4.78 ps=4.78
xm_t0    s0     vbr    vss    vss  sky130_fd_pr__nfet_01v8 w=2.1 l=0.5 ad=0.609 as=0.609 pd=4.78 ps=4.78
xm_th    sh     vbr    vss    vss  sky130_fd_pr__nfet_01v8 w=2.1 l=0.5 ad=0.609 as=0.609 pd=4.78 ps=4.78

* ----------------------------------------------------------------------------
* Ladders
* ----------------------------------------------------------------------------
* R-2R from the output (node 0) to node 5, so a finger at node k weighs
* 2^-k. Node 0 has 4R to vdd and 4R to vmid, which is 2R for the
* difference and leaves vmid at the exact mean of vth_p and vth_n. The
* split also sets the span to 1.5 times the common-mode drop.
xr_pu1   vdd    pu1    vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_pu2   pu1    pu2    vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_pu3   pu2    pu3    vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_pu4   pu3    vth_p  vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_pm1   vth_p  pm1    vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_pm2   pm1    pm2    vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_pm3   pm2    pm3    vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_pm4   pm3    vmid   vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_p01   vth_p  p1     vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_p12   p1     p2     vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_p23   p2     p3     vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_p34   p3     p4     vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_p45   p4     p5     vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_pl1a  vdd    pl1    vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_pl1b  pl1    p1     vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_pl2a  vdd    pl2    vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_pl2b  pl2    p2     vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_pl3a  vdd    pl3    vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_pl3b  pl3    p3     vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_pl4a  vdd    pl4    vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_pl4b  pl4    p4     vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_pl5a  vdd    pl5    vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_pl5b  pl5    p5     vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_pe5a  vdd    pe5    vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_pe5b  pe5    p5     vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}

xr_nu1   vdd    nu1    vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_nu2   nu1    nu2    vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_nu3   nu2    nu3    vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_nu4   nu3    vth_n  vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_nm1   vth_n  nm1    vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_nm2   nm1    nm2    vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_nm3   nm2    nm3    vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_nm4   nm3    vmid   vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_n01   vth_n  n1     vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_n12   n1     n2     vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_n23   n2     n3     vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_n34   n3     n4     vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_n45   n4     n5     vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_nl1a  vdd    nl1    vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_nl1b  nl1    n1     vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_nl2a  vdd    nl2    vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_nl2b  nl2    n2     vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_nl3a  vdd    nl3    vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_nl3b  nl3    n3     vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_nl4a  vdd    nl4    vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_nl4b  nl4    n4     vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_nl5a  vdd    nl5    vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_nl5b  nl5    n5     vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_ne5a  vdd    ne5    vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}
xr_ne5b  ne5    n5     vss  sky130_fd_pr__res_high_po w={ladder_w} l={ladder_l}

* ----------------------------------------------------------------------------
* Output capacitors
* ----------------------------------------------------------------------------
* The running scan slicer shifts vth_p - vth_n by a charge each clock that
* these capacitors divide, by up to 3.3 mV at ff with 0.4 pF. 0.76 pF halves
* it, and the lower ladder impedance keeps R x C near 6 ns at ss, within the
* settling row. vmid feeds eight threshold gates in four slicers.
xc_p     vth_p  vss    sky130_fd_pr__cap_mim_m3_1 w=19.5 l=19.5
xc_n     vth_n  vss    sky130_fd_pr__cap_mim_m3_1 w=19.5 l=19.5
xc_mid   vmid   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
c_vth_p  vth_p  vss    20f
c_vth_n  vth_n  vss    20f
c_vmid   vmid   vss    60f
c_p1     p1     vss    3f
c_p2     p2     vss    3f
c_p3     p3     vss    3f
c_p4     p4     vss    3f
c_p5     p5     vss    3f
c_n1     n1     vss    3f
c_n2     n2     vss    3f
c_n3     n3     vss    3f
c_n4     n4     vss    3f
c_n5     n5     vss    3f
c_cb0    cb0    vss    3f
c_cb1    cb1    vss    3f
c_cb2    cb2    vss    3f
c_cb3    cb3    vss    3f
c_cb4    cb4    vss    3f
c_cb5    cb5    vss    3f
c_cb6    cb6    vss    3f
c_ct0    ct0    vss    3f
c_ct1    ct1    vss    3f
c_ct2    ct2    vss    3f
c_ct3    ct3    vss    3f
c_ct4    ct4    vss    3f
c_ct5    ct5    vss    3f
c_ct6    ct6    vss    3f
c_vbr    vbr    vss    10f
c_d0     d0     vss    2f
c_d1     d1     vss    2f
c_d2     d2     vss    2f
c_d3     d3     vss    2f
c_d4     d4     vss    2f
c_d5     d5     vss    2f
c_d6     d6     vss    2f

.ends th_dac
