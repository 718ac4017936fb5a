* ============================================================================
* iq_buf.sp                   Quadrature clock buffer, CML
* ============================================================================

.subckt iq_buf in_p in_n out_p out_n en vb vdd vss

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* one 800 ohm strip per side, 0.25 mA each for VDD - 0.2 V
xr_load_p  vdd drn_p vss sky130_fd_pr__res_high_po w=1.41 l=2.45
xr_load_n  vdd drn_n vss sky130_fd_pr__res_high_po w=1.41 l=2.45

* ----------------------------------------------------------------------------
* Edge shaping
* ----------------------------------------------------------------------------
* The load, both MIMs, the series strip and the route set one dominant pole
* of about 0.37 ns and a second near 15 ps (tt, an AC run with the pair's two
* slices as load, -3 dB at 0.42 GHz), because the load resistor sees both
* MIMs. The 100 ps input edges leave as S curves near 0.4 ns long, close to
* symmetric about the crossing, so that I and Q overlap at every
* interpolator weight. At half the current of the first buffer, with twice
* its load, these MIMs and the edge MIMs below were shrunk until its edge
* into two slices at tt matched the old one: 326 ps from -160 to +160 mV
* (322 before), 254 mV peak (251) and a crossing 6 ps earlier. The fixed
* route and slice loads keep them above half their old area.
xc_drn_p   drn_p vss     sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xc_drn_n   drn_n vss     sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xr_ser_p   drn_p out_p vss sky130_fd_pr__res_high_po w=1.41 l=0.83
xr_ser_n   drn_n out_n vss sky130_fd_pr__res_high_po w=1.41 l=0.83
xc_edge_p  out_p vss     sky130_fd_pr__cap_mim_m3_1 w=7.3 l=7.3
xc_edge_n  out_n vss     sky130_fd_pr__cap_mim_m3_1 w=7.3 l=7.3

* local drain nodes
c_drn_p    drn_p vss 5f
c_drn_n    drn_n vss 5f

* route, estimated when four slices shared each bus
c_out_p    out_p vss 60f
c_out_n    out_n vss 60f

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
* switches fully on the 0.8 Vppd bench clock
xm_in_p    drn_n in_p src vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4
+          ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_in_n    drn_p in_n src vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4
+          ad=0.58 as=0.58 pd=4.58 ps=4.58

c_src      src vss 5f

* ----------------------------------------------------------------------------
* Tail
* ----------------------------------------------------------------------------
* 0.5 mA, five bias units, half the first buffer's, to save 1 mA in the
* lane's two CDR buffers
xm_tail    td vb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=5
+          ad=1.45 as=1.45 pd=10.58 ps=10.58

* The scan pair's buffers stop with scan_en. The switch sits between the
* pair and the tail, so its drop of 22 to 30 mV comes off the tail's drain
* and costs under 1 % of the current. Under the tail it cut the current by
* 11 % at ss.
xm_tail_en src en td vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=10
+          ad=1.45 as=1.45 pd=10.58 ps=10.58
c_td       td vss 10f

.ends iq_buf
