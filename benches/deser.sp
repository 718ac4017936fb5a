* deser bench: five slicers into the deserialiser at the lane's common mode
* ============================================================================
* deser.sp                    Deserialiser words, scan load and margins
* ============================================================================

* The slicer's trim decode is built from kit cells until its new port list
* is merged, so their netlists are included here.
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/rx_front.sp

.param per=1.25n

* ----------------------------------------------------------------------------
* Supplies and front end
* ----------------------------------------------------------------------------
* The front end only sets the slicers' common mode through the operating
* point below. Its pads rest on 50 ohm behind the lane's coupling capacitors.
vdd       vdd       0         {vdd}
vss       vss       0         0
v_des     vdd_des   0         {vdd}
ibias     vdd       ibias     100u
v_en      src_en    0         {vdd}
r_en      src_en    ctle_en   1k
c_pad_p   pad_p     rest_p    100n
c_pad_n   pad_n     rest_n    100n
r_rest_p  rest_p    0         50
r_rest_n  rest_n    0         50

* ----------------------------------------------------------------------------
* Clocks
* ----------------------------------------------------------------------------
* Rail-to-rail edges of 60 ps through 100 ohm, as the interpolator's drivers
* give them. The first rising ck_d crossing is at 1 ns.
v_ck_d    src_ck_d  0  pulse(0 {vdd} 0.97n   60p 60p 565p {per})
v_ck_e    src_ck_e  0  pulse(0 {vdd} 1.2825n 60p 60p 565p {per})
v_ckb_d   src_ckb_d 0  pulse(0 {vdd} 1.595n  60p 60p 565p {per})
v_ckb_e   src_ckb_e 0  pulse(0 {vdd} 1.9075n 60p 60p 565p {per})
r_ck_d    src_ck_d  ck_d      100
r_ck_e    src_ck_e  ck_e      100
r_ckb_d   src_ckb_d ckb_d     100
r_ckb_e   src_ckb_e ckb_e     100

* scan clocks
* The phase follows scan_code (one volt a code, 19.53 ps). A limited sine
* lets the phase move without a runt pulse, and its edges are about 80 ps.
b_ck_s    src_ck_s   0 v={vdd}/2*(1+tanh(5*sin(6.2831853*(time-1n-v(scan_code)*19.53125p)/per)))
b_ck_sq   src_ck_sq  0 v={vdd}/2*(1+tanh(5*sin(6.2831853*(time-1n-v(scan_code)*19.53125p-312.5p)/per)))
b_ckb_sq  src_ckb_sq 0 v={vdd}/2*(1-tanh(5*sin(6.2831853*(time-1n-v(scan_code)*19.53125p-312.5p)/per)))
r_ck_s    src_ck_s   ck_s     100
r_ck_sq   src_ck_sq  ck_sq    100
r_ckb_sq  src_ckb_sq ckb_sq   100

* ----------------------------------------------------------------------------
* Scan offsets
* ----------------------------------------------------------------------------
* Offsets 0, 12, 13, 43 and 44, next to the scan_sel boundaries. Each move
* takes 1 ns, and sel follows the rule from the same instant through 1 kohm.
v_code    scan_code 0  pwl(0 0 15n 0 16n 12 27.5n 12 28.5n 13 40n 13 41n 43
+                          52.5n 43 53.5n 44)
v_sel0    src_sel0  0  pwl(0 0 52.5n 0 52.6n {vdd})
v_sel1    src_sel1  0  0
v_sel2    src_sel2  0  pwl(0 0 27.5n 0 27.6n {vdd} 52.5n {vdd} 52.6n 0)
r_sel0    src_sel0  sel0      1k
r_sel1    src_sel1  sel1      1k
r_sel2    src_sel2  sel2      1k
c_sel0    sel0      0         5f
c_sel1    sel1      0         5f
c_sel2    sel2      0         5f

* ----------------------------------------------------------------------------
* Slicer inputs
* ----------------------------------------------------------------------------
* PRBS7 bits at +-20 mV or +-300 mV differential, the small ones for the
* slowest decisions and the large ones for the fastest. Each stream changes
* half a period from its slicer's clock edge. The scan stream's bit edges
* follow its offset. v_cm is set to the front end's output common mode.
v_cm      vcm       0         {vdd-0.6}
v_mid     src_mid   0         {vdd-0.6}
r_mid     src_mid   vmid      600
c_mid     vmid      0         2p

v_pat_d0  pat_d0 0 pwl(
+ 0.0000n 0.01 1.5850n 0.01 1.6650n 0.15 2.8350n 0.15 2.9150n -0.15
+ 4.0850n -0.15 4.1650n 0.01 5.3350n 0.01 5.4150n 0.15 6.5850n 0.15
+ 6.6650n 0.01 7.8350n 0.01 7.9150n 0.15 9.0850n 0.15 9.1650n -0.15
+ 10.3350n -0.15 10.4150n 0.01 11.5850n 0.01 11.6650n 0.15 12.8350n 0.15
+ 12.9150n -0.15 14.0850n -0.15 14.1650n -0.15 15.3350n -0.15 15.4150n -0.15
+ 16.5850n -0.15 16.6650n 0.01 17.8350n 0.01 17.9150n 0.15 19.0850n 0.15
+ 19.1650n -0.15 20.3350n -0.15 20.4150n 0.01 21.5850n 0.01 21.6650n -0.01
+ 22.8350n -0.01 22.9150n -0.01 24.0850n -0.01 24.1650n 0.15 25.3350n 0.15
+ 25.4150n -0.15 26.5850n -0.15 26.6650n 0.01 27.8350n 0.01 27.9150n 0.15
+ 29.0850n 0.15 29.1650n 0.01 30.3350n 0.01 30.4150n -0.01 31.5850n -0.01
+ 31.6650n 0.15 32.8350n 0.15 32.9150n 0.01 34.0850n 0.01 34.1650n 0.15
+ 35.3350n 0.15 35.4150n -0.15 36.5850n -0.15 36.6650n -0.15 37.8350n -0.15
+ 37.9150n 0.01 39.0850n 0.01 39.1650n 0.15 40.3350n 0.15 40.4150n -0.15
+ 41.5850n -0.15 41.6650n -0.15 42.8350n -0.15 42.9150n 0.01 44.0850n 0.01
+ 44.1650n -0.01 45.3350n -0.01 45.4150n 0.15 46.5850n 0.15 46.6650n -0.15
+ 47.8350n -0.15 47.9150n 0.01 49.0850n 0.01 49.1650n -0.01 50.3350n -0.01
+ 50.4150n 0.15 51.5850n 0.15 51.6650n 0.01 52.8350n 0.01 52.9150n 0.15
+ 54.0850n 0.15 54.1650n 0.01 55.3350n 0.01 55.4150n 0.15 56.5850n 0.15
+ 56.6650n 0.01 57.8350n 0.01 57.9150n 0.15 59.0850n 0.15 59.1650n -0.15
+ 60.3350n -0.15 60.4150n -0.15 61.5850n -0.15 61.6650n -0.15 62.8350n -0.15
+ 62.9150n -0.15 64.0850n -0.15 64.1650n -0.15 65.3350n -0.15 65.4150n -0.15
+ 66.5850n -0.15 66.6650n 0.01 67.8350n 0.01 67.9150n -0.01)
v_pat_d1  pat_d1 0 pwl(
+ 0.0000n 0.01 2.2100n 0.01 2.2900n 0.15 3.4600n 0.15 3.5400n -0.15
+ 4.7100n -0.15 4.7900n -0.01 5.9600n -0.01 6.0400n -0.15 7.2100n -0.15
+ 7.2900n 0.01 8.4600n 0.01 8.5400n -0.01 9.7100n -0.01 9.7900n -0.15
+ 10.9600n -0.15 11.0400n 0.01 12.2100n 0.01 12.2900n -0.15 13.4600n -0.15
+ 13.5400n -0.15 14.7100n -0.15 14.7900n 0.15 15.9600n 0.15 16.0400n 0.01
+ 17.2100n 0.01 17.2900n -0.15 18.4600n -0.15 18.5400n 0.15 19.7100n 0.15
+ 19.7900n 0.15 20.9600n 0.15 21.0400n -0.01 22.2100n -0.01 22.2900n 0.01
+ 23.4600n 0.01 23.5400n -0.15 24.7100n -0.15 24.7900n 0.15 25.9600n 0.15
+ 26.0400n 0.01 27.2100n 0.01 27.2900n -0.01 28.4600n -0.01 28.5400n 0.15
+ 29.7100n 0.15 29.7900n 0.01 30.9600n 0.01 31.0400n 0.15 32.2100n 0.15
+ 32.2900n 0.01 33.4600n 0.01 33.5400n -0.15 34.7100n -0.15 34.7900n 0.01
+ 35.9600n 0.01 36.0400n 0.15 37.2100n 0.15 37.2900n -0.15 38.4600n -0.15
+ 38.5400n -0.15 39.7100n -0.15 39.7900n -0.15 40.9600n -0.15 41.0400n 0.15
+ 42.2100n 0.15 42.2900n 0.15 43.4600n 0.15 43.5400n -0.15 44.7100n -0.15
+ 44.7900n 0.01 45.9600n 0.01 46.0400n -0.01 47.2100n -0.01 47.2900n -0.01
+ 48.4600n -0.01 48.5400n 0.01 49.7100n 0.01 49.7900n -0.01 50.9600n -0.01
+ 51.0400n 0.01 52.2100n 0.01 52.2900n 0.15 53.4600n 0.15 53.5400n 0.01
+ 54.7100n 0.01 54.7900n -0.01 55.9600n -0.01 56.0400n 0.01 57.2100n 0.01
+ 57.2900n 0.01 58.4600n 0.01 58.5400n 0.01 59.7100n 0.01 59.7900n -0.15
+ 60.9600n -0.15 61.0400n -0.15 62.2100n -0.15 62.2900n 0.01 63.4600n 0.01
+ 63.5400n 0.01 64.7100n 0.01 64.7900n -0.01 65.9600n -0.01 66.0400n -0.01
+ 67.2100n -0.01 67.2900n 0.15 68.4600n 0.15 68.5400n -0.01)
v_pat_e0  pat_e0 0 pwl(
+ 0.0000n 0.15 1.8975n 0.15 1.9775n -0.15 3.1475n -0.15 3.2275n -0.15
+ 4.3975n -0.15 4.4775n 0.15 5.6475n 0.15 5.7275n -0.15 6.8975n -0.15
+ 6.9775n -0.01 8.1475n -0.01 8.2275n -0.01 9.3975n -0.01 9.4775n 0.01
+ 10.6475n 0.01 10.7275n -0.01 11.8975n -0.01 11.9775n 0.01 13.1475n 0.01
+ 13.2275n 0.01 14.3975n 0.01 14.4775n -0.15 15.6475n -0.15 15.7275n -0.01
+ 16.8975n -0.01 16.9775n 0.01 18.1475n 0.01 18.2275n 0.01 19.3975n 0.01
+ 19.4775n 0.01 20.6475n 0.01 20.7275n -0.01 21.8975n -0.01 21.9775n 0.15
+ 23.1475n 0.15 23.2275n -0.15 24.3975n -0.15 24.4775n 0.01 25.6475n 0.01
+ 25.7275n -0.01 26.8975n -0.01 26.9775n -0.01 28.1475n -0.01 28.2275n 0.01
+ 29.3975n 0.01 29.4775n 0.15 30.6475n 0.15 30.7275n 0.01 31.8975n 0.01
+ 31.9775n 0.15 33.1475n 0.15 33.2275n 0.01 34.3975n 0.01 34.4775n -0.01
+ 35.6475n -0.01 35.7275n 0.01 36.8975n 0.01 36.9775n -0.15 38.1475n -0.15
+ 38.2275n -0.15 39.3975n -0.15 39.4775n -0.15 40.6475n -0.15 40.7275n -0.15
+ 41.8975n -0.15 41.9775n 0.01 43.1475n 0.01 43.2275n 0.01 44.3975n 0.01
+ 44.4775n 0.15 45.6475n 0.15 45.7275n -0.01 46.8975n -0.01 46.9775n -0.01
+ 48.1475n -0.01 48.2275n -0.01 49.3975n -0.01 49.4775n 0.15 50.6475n 0.15
+ 50.7275n -0.01 51.8975n -0.01 51.9775n -0.15 53.1475n -0.15 53.2275n 0.15
+ 54.3975n 0.15 54.4775n -0.01 55.6475n -0.01 55.7275n -0.01 56.8975n -0.01
+ 56.9775n 0.15 58.1475n 0.15 58.2275n 0.15 59.3975n 0.15 59.4775n -0.15
+ 60.6475n -0.15 60.7275n 0.01 61.8975n 0.01 61.9775n 0.15 63.1475n 0.15
+ 63.2275n -0.01 64.3975n -0.01 64.4775n 0.15 65.6475n 0.15 65.7275n -0.01
+ 66.8975n -0.01 66.9775n 0.01 68.1475n 0.01 68.2275n 0.15)
v_pat_e1  pat_e1 0 pwl(
+ 0.0000n -0.01 2.5225n -0.01 2.6025n -0.01 3.7725n -0.01 3.8525n 0.15
+ 5.0225n 0.15 5.1025n -0.01 6.2725n -0.01 6.3525n -0.01 7.5225n -0.01
+ 7.6025n -0.15 8.7725n -0.15 8.8525n 0.15 10.0225n 0.15 10.1025n -0.01
+ 11.2725n -0.01 11.3525n 0.15 12.5225n 0.15 12.6025n 0.15 13.7725n 0.15
+ 13.8525n -0.01 15.0225n -0.01 15.1025n -0.15 16.2725n -0.15 16.3525n 0.01
+ 17.5225n 0.01 17.6025n 0.15 18.7725n 0.15 18.8525n 0.15 20.0225n 0.15
+ 20.1025n -0.01 21.2725n -0.01 21.3525n 0.15 22.5225n 0.15 22.6025n -0.15
+ 23.7725n -0.15 23.8525n 0.15 25.0225n 0.15 25.1025n -0.15 26.2725n -0.15
+ 26.3525n -0.01 27.5225n -0.01 27.6025n 0.15 28.7725n 0.15 28.8525n 0.15
+ 30.0225n 0.15 30.1025n 0.01 31.2725n 0.01 31.3525n 0.01 32.5225n 0.01
+ 32.6025n 0.01 33.7725n 0.01 33.8525n -0.15 35.0225n -0.15 35.1025n 0.15
+ 36.2725n 0.15 36.3525n -0.01 37.5225n -0.01 37.6025n -0.15 38.7725n -0.15
+ 38.8525n -0.01 40.0225n -0.01 40.1025n -0.01 41.2725n -0.01 41.3525n 0.15
+ 42.5225n 0.15 42.6025n 0.01 43.7725n 0.01 43.8525n 0.15 45.0225n 0.15
+ 45.1025n -0.15 46.2725n -0.15 46.3525n -0.15 47.5225n -0.15 47.6025n -0.01
+ 48.7725n -0.01 48.8525n 0.15 50.0225n 0.15 50.1025n -0.15 51.2725n -0.15
+ 51.3525n -0.15 52.5225n -0.15 52.6025n 0.01 53.7725n 0.01 53.8525n -0.01
+ 55.0225n -0.01 55.1025n -0.15 56.2725n -0.15 56.3525n 0.15 57.5225n 0.15
+ 57.6025n 0.01 58.7725n 0.01 58.8525n -0.01 60.0225n -0.01 60.1025n 0.15
+ 61.2725n 0.15 61.3525n 0.01 62.5225n 0.01 62.6025n -0.15 63.7725n -0.15
+ 63.8525n 0.01 65.0225n 0.01 65.1025n -0.15 66.2725n -0.15 66.3525n 0.01
+ 67.5225n 0.01 67.6025n 0.15 68.7725n 0.15 68.8525n -0.15)
v_pat_s  pat_s 0 pwl(
+ 0.0000n 0.15 1.5850n 0.15 1.6650n 0.01 2.8350n 0.01 2.9150n -0.15
+ 4.0850n -0.15 4.1650n 0.15 5.3350n 0.15 5.4150n 0.15 6.5850n 0.15
+ 6.6650n 0.15 7.8350n 0.15 7.9150n 0.01 9.0850n 0.01 9.1650n -0.15
+ 10.3350n -0.15 10.4150n 0.15 11.5850n 0.15 11.6650n 0.01 12.8350n 0.01
+ 12.9150n -0.01 14.0850n -0.01 14.1650n -0.01 15.3350n -0.01 15.4150n -0.15
+ 16.8194n -0.15 16.8994n 0.15 18.0694n 0.15 18.1494n 0.01 19.3194n 0.01
+ 19.3994n -0.15 20.5694n -0.15 20.6494n 0.01 21.8194n 0.01 21.8994n -0.01
+ 23.0694n -0.01 23.1494n -0.15 24.3194n -0.15 24.3994n 0.01 25.5694n 0.01
+ 25.6494n -0.15 26.8194n -0.15 26.8994n 0.15 28.0694n 0.15 28.1494n 0.15
+ 29.3389n 0.15 29.4189n 0.01 30.5889n 0.01 30.6689n -0.15 31.8389n -0.15
+ 31.9189n 0.15 33.0889n 0.15 33.1689n 0.15 34.3389n 0.15 34.4189n 0.01
+ 35.5889n 0.01 35.6689n -0.01 36.8389n -0.01 36.9189n -0.15 38.0889n -0.15
+ 38.1689n 0.15 39.3389n 0.15 39.4189n 0.01 40.5889n 0.01 40.6689n -0.01
+ 42.4248n -0.01 42.5048n -0.15 43.6748n -0.15 43.7548n 0.01 44.9248n 0.01
+ 45.0048n -0.15 46.1748n -0.15 46.2548n 0.01 47.4248n 0.01 47.5048n -0.15
+ 48.6748n -0.15 48.7548n 0.01 49.9248n 0.01 50.0048n -0.15 51.1748n -0.15
+ 51.2548n 0.15 52.4248n 0.15 52.5048n 0.15 53.6748n 0.15 53.7548n 0.15
+ 54.9444n 0.15 55.0244n 0.15 56.1944n 0.15 56.2744n 0.15 57.4444n 0.15
+ 57.5244n 0.15 58.6944n 0.15 58.7744n 0.01 59.9444n 0.01 60.0244n -0.01
+ 61.1944n -0.01 61.2744n -0.01 62.4444n -0.01 62.5244n -0.01 63.6944n -0.01
+ 63.7744n -0.01 64.9444n -0.01 65.0244n -0.01 66.1944n -0.01 66.2744n -0.15
+ 67.4444n -0.15 67.5244n 0.01 68.6944n 0.01 68.7744n -0.01)

e_d0_p   drv_d0_p  vcm  pat_d0 0  1
e_d0_n   vcm  drv_d0_n  pat_d0 0  1
r_d0_p   drv_d0_p  in_d0_p  600
r_d0_n   drv_d0_n  in_d0_n  600
e_d1_p   drv_d1_p  vcm  pat_d1 0  1
e_d1_n   vcm  drv_d1_n  pat_d1 0  1
r_d1_p   drv_d1_p  in_d1_p  600
r_d1_n   drv_d1_n  in_d1_n  600
e_e0_p   drv_e0_p  vcm  pat_e0 0  1
e_e0_n   vcm  drv_e0_n  pat_e0 0  1
r_e0_p   drv_e0_p  in_e0_p  600
r_e0_n   drv_e0_n  in_e0_n  600
e_e1_p   drv_e1_p  vcm  pat_e1 0  1
e_e1_n   vcm  drv_e1_n  pat_e1 0  1
r_e1_p   drv_e1_p  in_e1_p  600
r_e1_n   drv_e1_n  in_e1_n  600
e_s_p   drv_s_p  vcm  pat_s 0  1
e_s_n   vcm  drv_s_n  pat_s 0  1
r_s_p   drv_s_p  in_s_p  600
r_s_n   drv_s_n  in_s_n  600

* trims at code zero, every active-low trim line of a slicer on one net, held high
v_trim    src_trim  0         {vdd}
r_trim_d0 src_trim  trim_d0   1k
r_trim_d1 src_trim  trim_d1   1k
r_trim_e0 src_trim  trim_e0   1k
r_trim_e1 src_trim  trim_e1   1k
r_trim_s  src_trim  trim_s    1k

* ----------------------------------------------------------------------------
* Slicers
* ----------------------------------------------------------------------------
xsa_d0  in_d0_p in_d0_n vmid vmid ck_d
+ trim_d0 trim_d0 trim_d0 trim_d0 trim_d0 trim_d0 trim_d0 trim_d0 trim_d0 trim_d0 trim_d0 trim_d0 trim_d0 trim_d0 d0 d0b vdd vss strongarm
xsa_d1  in_d1_p in_d1_n vmid vmid ckb_d
+ trim_d1 trim_d1 trim_d1 trim_d1 trim_d1 trim_d1 trim_d1 trim_d1 trim_d1 trim_d1 trim_d1 trim_d1 trim_d1 trim_d1 d1 d1b vdd vss strongarm
xsa_e0  in_e0_p in_e0_n vmid vmid ck_e
+ trim_e0 trim_e0 trim_e0 trim_e0 trim_e0 trim_e0 trim_e0 trim_e0 trim_e0 trim_e0 trim_e0 trim_e0 trim_e0 trim_e0 e0 e0b vdd vss strongarm
xsa_e1  in_e1_p in_e1_n vmid vmid ckb_e
+ trim_e1 trim_e1 trim_e1 trim_e1 trim_e1 trim_e1 trim_e1 trim_e1 trim_e1 trim_e1 trim_e1 trim_e1 trim_e1 trim_e1 e1 e1b vdd vss strongarm
xsa_s  in_s_p in_s_n vmid vmid ck_s
+ trim_s trim_s trim_s trim_s trim_s trim_s trim_s trim_s trim_s trim_s trim_s trim_s trim_s trim_s s sb vdd vss strongarm

* ----------------------------------------------------------------------------
* Deserialiser and logic load
* ----------------------------------------------------------------------------
xdut      d0 d1 e0 e1 s ck_d ckb_d ck_e ckb_e ck_sq ckb_sq sel0 sel1 sel2
+         word0 word1 word2 word3 word4 word5 word6 word7 word8 word9
+         word10 word11 word12 word13 word14 word15 word16 word17 word18 word19
+         clk200 vdd_des vss deser

* a flop's D pin and its route on each word bit, the clock root on clk200
c_word0   word0   0 7f
c_word1   word1   0 7f
c_word2   word2   0 7f
c_word3   word3   0 7f
c_word4   word4   0 7f
c_word5   word5   0 7f
c_word6   word6   0 7f
c_word7   word7   0 7f
c_word8   word8   0 7f
c_word9   word9   0 7f
c_word10  word10  0 7f
c_word11  word11  0 7f
c_word12  word12  0 7f
c_word13  word13  0 7f
c_word14  word14  0 7f
c_word15  word15  0 7f
c_word16  word16  0 7f
c_word17  word17  0 7f
c_word18  word18  0 7f
c_word19  word19  0 7f
c_clk200  clk200    0         40f

.option klu
* 1 Tohm from every node to ground. Without it Newton took five times the
* iterations once the slicers drove the flops.
.option rshunt=1e12
.tran 10p 69n 0 20p

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Common mode
* ----------------------------------------------------------------------------
op
let common = (v(sl_p) + v(sl_n))/2
echo common_mode_v = $&common
alter v_cm dc = common
alter v_mid dc = common
destroy all

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata deser_waves.txt v(ck_d) v(ckb_d) v(ck_e) v(ckb_e) v(ck_s) v(ckb_sq)
+ v(scan_code) v(sel0) v(sel2) v(clk200)
+ v(pat_d0) v(pat_d1) v(pat_e0) v(pat_e1) v(pat_s) v(d0) v(d1) v(e0) v(e1) v(s)
+ v(word0) v(word1) v(word2) v(word3) v(word4) v(word5) v(word6) v(word7)
+ v(word8) v(word9) v(word10) v(word11) v(word12) v(word13) v(word14)
+ v(word15) v(word16) v(word17) v(word18) v(word19)
+ v(xdut.ckp_d0) v(xdut.ckp_e0) v(xdut.ckp_d1) v(xdut.ckp_e1) v(xdut.ckp_s) v(xdut.ckr_s)
+ v(xdut.g_d0) v(xdut.g_e0) v(xdut.g_d1) v(xdut.g_e1) v(xdut.g_s)
+ v(xdut.r_d0) v(xdut.s1_d0) v(xdut.s2_d0) v(xdut.s3_d0)
+ v(xdut.r_e0) v(xdut.s1_e0) v(xdut.s2_e0) v(xdut.s3_e0)
+ v(xdut.r_d1) v(xdut.s1_d1) v(xdut.s2_d1) v(xdut.s3_d1)
+ v(xdut.r_e1) v(xdut.s1_e1) v(xdut.s2_e1) v(xdut.s3_e1)
+ v(xdut.r_s) v(xdut.s1_s) v(xdut.s2_s) v(xdut.s3_s)
+ v(xdut.rd_d0) v(xdut.s1d_d0) v(xdut.s2d_d0) v(xdut.rd_e0) v(xdut.s1d_e0) v(xdut.s2d_e0)
+ v(xdut.rd_d1) v(xdut.s1d_d1) v(xdut.s2d_d1) v(xdut.rd_e1) v(xdut.s1d_e1) v(xdut.s2d_e1)
+ v(xdut.en_d0) v(xdut.en_e0) v(xdut.en_d1) v(xdut.en_e1) v(xdut.en_s)
+ v(xdut.div_a) v(xdut.div_bb) v(xdut.dec3) v(xdut.dec2) v(xdut.dec0)
+ v(xdut.pre_a) v(xdut.pre_b) v(xdut.en_late)
meas tran supply avg i(v_des) from=10n to=65n
let current_ma = -supply*1e3
echo supply_ma = $&current_ma
.endc

.end
