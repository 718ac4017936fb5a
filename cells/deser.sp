* ============================================================================
* deser.sp               Retime, 1:4 shift, gated hold and clk200 capture
* ============================================================================

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt deser d0 d1 e0 e1 s ck_d ckb_d ck_e ckb_e ck_sq ckb_sq sel0 sel1 sel2
+ word0  word1  word2  word3  word4  word5  word6  word7  word8  word9
+ word10 word11 word12 word13 word14 word15 word16 word17 word18 word19
+ clk200 vdd vss

* ck_sq has no load here. The scan stream retimes on ckb_sq alone.

* ----------------------------------------------------------------------------
* Stream clocks
* ----------------------------------------------------------------------------
* The run gate has its GATE tied high so that the shift and hold registers
* see the same insertion delay and the shift-to-hold path keeps its hold.
* Each dlclkp_1 drives four flops.
xrun_d0         ckb_e vdd vss vss vdd vdd run_d0                   sky130_fd_sc_hd__dlclkp_1
xload_d0        ckb_e en_d0 vss vss vdd vdd load_d0                sky130_fd_sc_hd__dlclkp_1
xrun_d1         ck_e vdd vss vss vdd vdd run_d1                    sky130_fd_sc_hd__dlclkp_1
xload_d1        ck_e en_d1 vss vss vdd vdd load_d1                 sky130_fd_sc_hd__dlclkp_1
xrun_e0         ck_d vdd vss vss vdd vdd run_e0                    sky130_fd_sc_hd__dlclkp_1
xload_e0        ck_d en_e0 vss vss vdd vdd load_e0                 sky130_fd_sc_hd__dlclkp_1
xrun_e1         ckb_d vdd vss vss vdd vdd run_e1                   sky130_fd_sc_hd__dlclkp_1
xload_e1        ckb_d en_e1 vss vss vdd vdd load_e1                sky130_fd_sc_hd__dlclkp_1

* scan clocks
* ckb_sq is delayed by about one flop clock-to-Q before the scan gates, so
* the scan enable launch and its load edge track over the corners.
xtrack_s        ckb_sq vss vss vdd vdd ckb_sq_t                    sky130_fd_sc_hd__clkdlybuf4s25_1
xrun_s          ckb_sq_t vdd vss vss vdd vdd run_s                 sky130_fd_sc_hd__dlclkp_1
xload_sa        ckb_sq_t en_sa vss vss vdd vdd load_sa             sky130_fd_sc_hd__dlclkp_1
xload_sb        ckb_sq_t en_sb vss vss vdd vdd load_sb             sky130_fd_sc_hd__dlclkp_1

* control flops, clkbuf_2 for up to eight clock pins
xctl_ck_d       ck_d vss vss vdd vdd ctl_ck_d                      sky130_fd_sc_hd__clkbuf_2
xctl_ckb_d      ckb_d vss vss vdd vdd ctl_ckb_d                    sky130_fd_sc_hd__clkbuf_2
xctl_ck_e       ck_e vss vss vdd vdd ctl_ck_e                      sky130_fd_sc_hd__clkbuf_2
xctl_ckb_e      ckb_e vss vss vdd vdd ctl_ckb_e                    sky130_fd_sc_hd__clkbuf_2

* wire loads, clock
c_ck_d          ck_d                 vss 5f
c_ckb_d         ckb_d                vss 5f
c_ck_e          ck_e                 vss 5f
c_ckb_e         ckb_e                vss 5f
c_ckb_sq        ckb_sq               vss 5f
c_ckb_sq_t      ckb_sq_t             vss 4f
c_run_d0        run_d0               vss 6f
c_load_d0       load_d0              vss 6f
c_run_d1        run_d1               vss 6f
c_load_d1       load_d1              vss 6f
c_run_e0        run_e0               vss 6f
c_load_e0       load_e0              vss 6f
c_run_e1        run_e1               vss 6f
c_load_e1       load_e1              vss 6f
c_run_s         run_s                vss 6f
c_load_sa       load_sa              vss 6f
c_load_sb       load_sb              vss 6f
c_ctl_ck_d      ctl_ck_d             vss 8f
c_ctl_ckb_d     ctl_ckb_d            vss 8f
c_ctl_ck_e      ctl_ck_e             vss 8f
c_ctl_ckb_e     ctl_ckb_e            vss 8f

* ----------------------------------------------------------------------------
* Retime and 1:4 shift
* ----------------------------------------------------------------------------
* stream d0
xretime_d0      run_d0 d0 vss vss vdd vdd d0_r                     sky130_fd_sc_hd__dfxtp_1
xshift1_d0      run_d0 d0_r vss vss vdd vdd d0_s1                  sky130_fd_sc_hd__dfxtp_1
xshift2_d0      run_d0 d0_s1 vss vss vdd vdd d0_s2                 sky130_fd_sc_hd__dfxtp_1
xshift3_d0      run_d0 d0_s2 vss vss vdd vdd d0_s3                 sky130_fd_sc_hd__dfxtp_1

* stream d1
xretime_d1      run_d1 d1 vss vss vdd vdd d1_r                     sky130_fd_sc_hd__dfxtp_1
xshift1_d1      run_d1 d1_r vss vss vdd vdd d1_s1                  sky130_fd_sc_hd__dfxtp_1
xshift2_d1      run_d1 d1_s1 vss vss vdd vdd d1_s2                 sky130_fd_sc_hd__dfxtp_1
xshift3_d1      run_d1 d1_s2 vss vss vdd vdd d1_s3                 sky130_fd_sc_hd__dfxtp_1

* stream e0
xretime_e0      run_e0 e0 vss vss vdd vdd e0_r                     sky130_fd_sc_hd__dfxtp_1
xshift1_e0      run_e0 e0_r vss vss vdd vdd e0_s1                  sky130_fd_sc_hd__dfxtp_1
xshift2_e0      run_e0 e0_s1 vss vss vdd vdd e0_s2                 sky130_fd_sc_hd__dfxtp_1
xshift3_e0      run_e0 e0_s2 vss vss vdd vdd e0_s3                 sky130_fd_sc_hd__dfxtp_1

* stream e1
xretime_e1      run_e1 e1 vss vss vdd vdd e1_r                     sky130_fd_sc_hd__dfxtp_1
xshift1_e1      run_e1 e1_r vss vss vdd vdd e1_s1                  sky130_fd_sc_hd__dfxtp_1
xshift2_e1      run_e1 e1_s1 vss vss vdd vdd e1_s2                 sky130_fd_sc_hd__dfxtp_1
xshift3_e1      run_e1 e1_s2 vss vss vdd vdd e1_s3                 sky130_fd_sc_hd__dfxtp_1

* stream s
xretime_s       run_s s vss vss vdd vdd s_r                        sky130_fd_sc_hd__dfxtp_1
xshift1_s       run_s s_r vss vss vdd vdd s_s1                     sky130_fd_sc_hd__dfxtp_1
xshift2_s       run_s s_s1 vss vss vdd vdd s_s2                    sky130_fd_sc_hd__dfxtp_1
xshift3_s       run_s s_s2 vss vss vdd vdd s_s3                    sky130_fd_sc_hd__dfxtp_1

* wire loads, shift
c_d0            d0                   vss 3f
c_d0_r          d0_r                 vss 3f
c_d0_s1         d0_s1                vss 3f
c_d0_s2         d0_s2                vss 3f
c_d0_s3         d0_s3                vss 3f
c_d1            d1                   vss 3f
c_d1_r          d1_r                 vss 3f
c_d1_s1         d1_s1                vss 3f
c_d1_s2         d1_s2                vss 3f
c_d1_s3         d1_s3                vss 3f
c_e0            e0                   vss 3f
c_e0_r          e0_r                 vss 3f
c_e0_s1         e0_s1                vss 3f
c_e0_s2         e0_s2                vss 3f
c_e0_s3         e0_s3                vss 3f
c_e1            e1                   vss 3f
c_e1_r          e1_r                 vss 3f
c_e1_s1         e1_s1                vss 3f
c_e1_s2         e1_s2                vss 3f
c_e1_s3         e1_s3                vss 3f
c_s             s                    vss 3f
c_s_r           s_r                  vss 3f
c_s_s1          s_s1                 vss 4f
c_s_s2          s_s2                 vss 4f
c_s_s3          s_s3                 vss 4f

* ----------------------------------------------------------------------------
* Hold registers
* ----------------------------------------------------------------------------
* hold bit 0 takes the oldest sample
xhold0_d0       load_d0 d0_s3 vss vss vdd vdd h0_d0                sky130_fd_sc_hd__dfxtp_1
xhold1_d0       load_d0 d0_s2 vss vss vdd vdd h1_d0                sky130_fd_sc_hd__dfxtp_1
xhold2_d0       load_d0 d0_s1 vss vss vdd vdd h2_d0                sky130_fd_sc_hd__dfxtp_1
xhold3_d0       load_d0 d0_r vss vss vdd vdd h3_d0                 sky130_fd_sc_hd__dfxtp_1

xhold0_d1       load_d1 d1_s3 vss vss vdd vdd h0_d1                sky130_fd_sc_hd__dfxtp_1
xhold1_d1       load_d1 d1_s2 vss vss vdd vdd h1_d1                sky130_fd_sc_hd__dfxtp_1
xhold2_d1       load_d1 d1_s1 vss vss vdd vdd h2_d1                sky130_fd_sc_hd__dfxtp_1
xhold3_d1       load_d1 d1_r vss vss vdd vdd h3_d1                 sky130_fd_sc_hd__dfxtp_1

xhold0_e0       load_e0 e0_s3 vss vss vdd vdd h0_e0                sky130_fd_sc_hd__dfxtp_1
xhold1_e0       load_e0 e0_s2 vss vss vdd vdd h1_e0                sky130_fd_sc_hd__dfxtp_1
xhold2_e0       load_e0 e0_s1 vss vss vdd vdd h2_e0                sky130_fd_sc_hd__dfxtp_1
xhold3_e0       load_e0 e0_r vss vss vdd vdd h3_e0                 sky130_fd_sc_hd__dfxtp_1

xhold0_e1       load_e1 e1_s3 vss vss vdd vdd h0_e1                sky130_fd_sc_hd__dfxtp_1
xhold1_e1       load_e1 e1_s2 vss vss vdd vdd h1_e1                sky130_fd_sc_hd__dfxtp_1
xhold2_e1       load_e1 e1_s1 vss vss vdd vdd h2_e1                sky130_fd_sc_hd__dfxtp_1
xhold3_e1       load_e1 e1_r vss vss vdd vdd h3_e1                 sky130_fd_sc_hd__dfxtp_1

* The scan stream has two hold registers, loaded from the ck_d launch (a)
* and from the ckb_d launch (b). sel2 picks one ahead of the capture. It is
* registered on the capture clock so that a change reaches the mux just
* after a capture and the word in flight keeps its own branch.
xhold0_sa       load_sa s_s3 vss vss vdd vdd h0_sa                 sky130_fd_sc_hd__dfxtp_1
xhold1_sa       load_sa s_s2 vss vss vdd vdd h1_sa                 sky130_fd_sc_hd__dfxtp_1
xhold2_sa       load_sa s_s1 vss vss vdd vdd h2_sa                 sky130_fd_sc_hd__dfxtp_1
xhold3_sa       load_sa s_r vss vss vdd vdd h3_sa                  sky130_fd_sc_hd__dfxtp_1

xhold0_sb       load_sb s_s3 vss vss vdd vdd h0_sb                 sky130_fd_sc_hd__dfxtp_1
xhold1_sb       load_sb s_s2 vss vss vdd vdd h1_sb                 sky130_fd_sc_hd__dfxtp_1
xhold2_sb       load_sb s_s1 vss vss vdd vdd h2_sb                 sky130_fd_sc_hd__dfxtp_1
xhold3_sb       load_sb s_r vss vss vdd vdd h3_sb                  sky130_fd_sc_hd__dfxtp_1

xsel2_r         cap_clk sel2 vss vss vdd vdd sel2_r                sky130_fd_sc_hd__dfxtp_1
xpick0_s        h0_sa h0_sb sel2_r vss vss vdd vdd h0_s            sky130_fd_sc_hd__mux2_1
xpick1_s        h1_sa h1_sb sel2_r vss vss vdd vdd h1_s            sky130_fd_sc_hd__mux2_1
xpick2_s        h2_sa h2_sb sel2_r vss vss vdd vdd h2_s            sky130_fd_sc_hd__mux2_1
xpick3_s        h3_sa h3_sb sel2_r vss vss vdd vdd h3_s            sky130_fd_sc_hd__mux2_1

* wire loads, hold
c_h0_d0         h0_d0                vss 3f
c_h1_d0         h1_d0                vss 3f
c_h2_d0         h2_d0                vss 3f
c_h3_d0         h3_d0                vss 3f
c_h0_d1         h0_d1                vss 3f
c_h1_d1         h1_d1                vss 3f
c_h2_d1         h2_d1                vss 3f
c_h3_d1         h3_d1                vss 3f
c_h0_e0         h0_e0                vss 3f
c_h1_e0         h1_e0                vss 3f
c_h2_e0         h2_e0                vss 3f
c_h3_e0         h3_e0                vss 3f
c_h0_e1         h0_e1                vss 3f
c_h1_e1         h1_e1                vss 3f
c_h2_e1         h2_e1                vss 3f
c_h3_e1         h3_e1                vss 3f
c_h0_sa         h0_sa                vss 3f
c_h1_sa         h1_sa                vss 3f
c_h2_sa         h2_sa                vss 3f
c_h3_sa         h3_sa                vss 3f
c_h0_sb         h0_sb                vss 3f
c_h1_sb         h1_sb                vss 3f
c_h2_sb         h2_sb                vss 3f
c_h3_sb         h3_sb                vss 3f
c_h0_s          h0_s                 vss 3f
c_h1_s          h1_s                 vss 3f
c_h2_s          h2_s                 vss 3f
c_h3_s          h3_s                 vss 3f
c_sel2_r        sel2_r               vss 5f

* ----------------------------------------------------------------------------
* Divider and load pulses
* ----------------------------------------------------------------------------
* Two-bit Johnson counter, 00 10 11 01. Every state lies on the cycle, so
* the divider needs no reset.
xdiv_a          ctl_ck_d div_bn vss vss vdd vdd div_a div_an       sky130_fd_sc_hd__dfxbp_1
xdiv_b          ctl_ck_d div_a vss vss vdd vdd div_b div_bn        sky130_fd_sc_hd__dfxbp_1
xdiv_dec        div_a div_bn vss vss vdd vdd div_p                 sky130_fd_sc_hd__and2_1
xpulse0         ctl_ck_d div_p vss vss vdd vdd pulse0              sky130_fd_sc_hd__dfxtp_1
xpulse1         ctl_ck_d pulse0 vss vss vdd vdd pulse1             sky130_fd_sc_hd__dfxtp_1

* data and edge enables
xen_e0          ctl_ck_d pulse1 vss vss vdd vdd en_e0              sky130_fd_sc_hd__dfxtp_1
xen_d0          ctl_ckb_e pulse1 vss vss vdd vdd en_d0             sky130_fd_sc_hd__dfxtp_1
xen_e1          ctl_ckb_d en_d0 vss vss vdd vdd en_e1              sky130_fd_sc_hd__dfxtp_1
xpre_d1a        ctl_ckb_e pulse0 vss vss vdd vdd pre_d1a           sky130_fd_sc_hd__dfxtp_1
xpre_d1b        ctl_ckb_d pre_d1a vss vss vdd vdd pre_d1b          sky130_fd_sc_hd__dfxtp_1
xen_d1          ctl_ck_e pre_d1b vss vss vdd vdd en_d1             sky130_fd_sc_hd__dfxtp_1

* scan cycle select
* match_a and match_b compare the divider with the state that sel1 and sel0
* name, one gate ahead of each flop. sel[1:0] = 0 picks state 11.
xsel_code       sel1 sel0 vss vss vdd vdd sel_x                    sky130_fd_sc_hd__xor2_1
xcmp_a          div_bn sel_x vss vss vdd vdd cmp_a                 sky130_fd_sc_hd__xor2_1
xcmp_b          div_a sel1 vss vss vdd vdd cmp_b                   sky130_fd_sc_hd__xor2_1
xmatch_a        ctl_ck_d cmp_a vss vss vdd vdd match_a             sky130_fd_sc_hd__dfxtp_1
xmatch_b        ctl_ck_d cmp_b vss vss vdd vdd match_b             sky130_fd_sc_hd__dfxtp_1
xmatch          match_a match_b vss vss vdd vdd match              sky130_fd_sc_hd__and2_1

* scan enable launch
* The last flop of each branch sits on the clock pin itself, without the
* control buffer, to keep the launch delay spread small.
xscan_p         ck_d match vss vss vdd vdd scan_p                  sky130_fd_sc_hd__dfxtp_1
xscan_a         ck_d scan_p vss vss vdd vdd en_sa                  sky130_fd_sc_hd__dfxtp_1
xscan_h         ckb_e scan_p vss vss vdd vdd scan_h                sky130_fd_sc_hd__dfxtp_1
xscan_b         ckb_d scan_h vss vss vdd vdd en_sb                 sky130_fd_sc_hd__dfxtp_1

* wire loads, control
c_div_a         div_a                vss 3f
c_div_an        div_an               vss 3f
c_div_b         div_b                vss 3f
c_div_bn        div_bn               vss 3f
c_div_p         div_p                vss 3f
c_pulse0        pulse0               vss 3f
c_pulse1        pulse1               vss 3f
c_en_e0         en_e0                vss 3f
c_en_d0         en_d0                vss 3f
c_en_e1         en_e1                vss 3f
c_pre_d1a       pre_d1a              vss 3f
c_pre_d1b       pre_d1b              vss 3f
c_en_d1         en_d1                vss 3f
c_sel_x         sel_x                vss 3f
c_cmp_a         cmp_a                vss 3f
c_cmp_b         cmp_b                vss 3f
c_match_a       match_a              vss 3f
c_match_b       match_b              vss 3f
c_match         match                vss 3f
c_scan_p        scan_p               vss 3f
c_scan_h        scan_h               vss 3f
c_en_sa         en_sa                vss 3f
c_en_sb         en_sb                vss 3f

* ----------------------------------------------------------------------------
* Capture and word clock
* ----------------------------------------------------------------------------
* Capture clocks on the rising edge of div_an, which is the falling edge of
* clk200, so the word is held across the logic's rising-edge sample.
* clkbuf_8 drives the 20 capture flops and, on clk200, the logic's clock tree.
xcap_pre        div_an vss vss vdd vdd cap_pre                     sky130_fd_sc_hd__clkbuf_4
xcap_drv        cap_pre vss vss vdd vdd cap_clk                    sky130_fd_sc_hd__clkbuf_8
xclk200_pre     div_a vss vss vdd vdd clk200_pre                   sky130_fd_sc_hd__clkbuf_4
xclk200_drv     clk200_pre vss vss vdd vdd clk200                  sky130_fd_sc_hd__clkbuf_8

xcapture0       cap_clk h0_d0 vss vss vdd vdd word0                sky130_fd_sc_hd__dfxtp_1
xcapture1       cap_clk h1_d0 vss vss vdd vdd word1                sky130_fd_sc_hd__dfxtp_1
xcapture2       cap_clk h2_d0 vss vss vdd vdd word2                sky130_fd_sc_hd__dfxtp_1
xcapture3       cap_clk h3_d0 vss vss vdd vdd word3                sky130_fd_sc_hd__dfxtp_1

xcapture4       cap_clk h0_d1 vss vss vdd vdd word4                sky130_fd_sc_hd__dfxtp_1
xcapture5       cap_clk h1_d1 vss vss vdd vdd word5                sky130_fd_sc_hd__dfxtp_1
xcapture6       cap_clk h2_d1 vss vss vdd vdd word6                sky130_fd_sc_hd__dfxtp_1
xcapture7       cap_clk h3_d1 vss vss vdd vdd word7                sky130_fd_sc_hd__dfxtp_1

xcapture8       cap_clk h0_e0 vss vss vdd vdd word8                sky130_fd_sc_hd__dfxtp_1
xcapture9       cap_clk h1_e0 vss vss vdd vdd word9                sky130_fd_sc_hd__dfxtp_1
xcapture10      cap_clk h2_e0 vss vss vdd vdd word10               sky130_fd_sc_hd__dfxtp_1
xcapture11      cap_clk h3_e0 vss vss vdd vdd word11               sky130_fd_sc_hd__dfxtp_1

xcapture12      cap_clk h0_e1 vss vss vdd vdd word12               sky130_fd_sc_hd__dfxtp_1
xcapture13      cap_clk h1_e1 vss vss vdd vdd word13               sky130_fd_sc_hd__dfxtp_1
xcapture14      cap_clk h2_e1 vss vss vdd vdd word14               sky130_fd_sc_hd__dfxtp_1
xcapture15      cap_clk h3_e1 vss vss vdd vdd word15               sky130_fd_sc_hd__dfxtp_1

xcapture16      cap_clk h0_s vss vss vdd vdd word16                sky130_fd_sc_hd__dfxtp_1
xcapture17      cap_clk h1_s vss vss vdd vdd word17                sky130_fd_sc_hd__dfxtp_1
xcapture18      cap_clk h2_s vss vss vdd vdd word18                sky130_fd_sc_hd__dfxtp_1
xcapture19      cap_clk h3_s vss vss vdd vdd word19                sky130_fd_sc_hd__dfxtp_1

* wire loads, word clock
c_cap_pre       cap_pre              vss 4f
c_cap_clk       cap_clk              vss 25f
c_clk200_pre    clk200_pre           vss 4f
c_clk200        clk200               vss 10f

.ends deser
