* deser bench: five slicers into the deserialiser, scan phase swept over 64 codes
* ============================================================================
* deser.sp                    Deserialiser margins, word check and scan sweep
* ============================================================================

.param per=1.25n

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
v_des     vdd_des 0 {vdd}
v_sa      vdd_sa  0 {vdd}
v_clk     vdd_clk 0 {vdd}
v_logic   vdd_log 0 {vdd}

* ----------------------------------------------------------------------------
* Clocks
* ----------------------------------------------------------------------------
* bench sources through 50 ohm into one clkbuf_4 each
v_ck_d    src_ck_d   0 pulse(0 {vdd} 1n 60p 60p 565p {per})
v_ck_e    src_ck_e   0 pulse(0 {vdd} 1.3125n 60p 60p 565p {per})
v_ckb_d   src_ckb_d  0 pulse(0 {vdd} 1.625n 60p 60p 565p {per})
v_ckb_e   src_ckb_e  0 pulse(0 {vdd} 1.9375n 60p 60p 565p {per})

* The scan phase follows scan_code (volts equal to codes). Each clock is a
* smooth sine limiter so that the phase can move without a glitch.
b_ck_s    src_ck_s   0 v={vdd}/2*(1+tanh(5*sin(2*3.14159265*(time-1n-v(scan_code)*19.5312p)/per)))
b_ck_sq   src_ck_sq  0 v={vdd}/2*(1+tanh(5*sin(2*3.14159265*(time-1n-v(scan_code)*19.5312p-312.5p)/per)))
b_ckb_sq  src_ckb_sq 0 v={vdd}/2*(1-tanh(5*sin(2*3.14159265*(time-1n-v(scan_code)*19.5312p-312.5p)/per)))

r_ck_d    src_ck_d   in_ck_d   50
r_ck_e    src_ck_e   in_ck_e   50
r_ckb_d   src_ckb_d  in_ckb_d  50
r_ckb_e   src_ckb_e  in_ckb_e  50
r_ck_s    src_ck_s   in_ck_s   50
r_ck_sq   src_ck_sq  in_ck_sq  50
r_ckb_sq  src_ckb_sq in_ckb_sq 50

xbuf_ck_d   in_ck_d   0 0 vdd_clk vdd_clk ck_d   sky130_fd_sc_hd__clkbuf_4
xbuf_ck_e   in_ck_e   0 0 vdd_clk vdd_clk ck_e   sky130_fd_sc_hd__clkbuf_4
xbuf_ckb_d  in_ckb_d  0 0 vdd_clk vdd_clk ckb_d  sky130_fd_sc_hd__clkbuf_4
xbuf_ckb_e  in_ckb_e  0 0 vdd_clk vdd_clk ckb_e  sky130_fd_sc_hd__clkbuf_4
xbuf_ck_s   in_ck_s   0 0 vdd_clk vdd_clk ck_s   sky130_fd_sc_hd__clkbuf_4
xbuf_ck_sq  in_ck_sq  0 0 vdd_clk vdd_clk ck_sq  sky130_fd_sc_hd__clkbuf_4
xbuf_ckb_sq in_ckb_sq 0 0 vdd_clk vdd_clk ckb_sq sky130_fd_sc_hd__clkbuf_4

* ----------------------------------------------------------------------------
* Scan sweep
* ----------------------------------------------------------------------------
* The scan code ramps one code a cycle. sel follows the rule and is launched
* from flops on clk200, as the logic launches it. The code waits half a code
* short of each rule boundary until the new sel has taken effect.
v_code    scan_code 0 pwl( 0 -6 1n -6 24.125n 12.5 30.375n 12.5 69.125n 43.5
+         75.375n 43.5 100.25n 63.4 120.25n 63.4)
v_sel0    src_sel0 0 pwl( 0 0 69.125n 0 69.225n {vdd})
v_sel1    src_sel1 0 0
v_sel2    src_sel2 0 pwl( 0 0 24.125n 0 24.225n {vdd} 69.125n {vdd} 69.225n 0)

xreg_sel0  clk200 src_sel0 0 0 vdd_log vdd_log reg_sel0 sky130_fd_sc_hd__dfxtp_1
xreg_sel1  clk200 src_sel1 0 0 vdd_log vdd_log reg_sel1 sky130_fd_sc_hd__dfxtp_1
xreg_sel2  clk200 src_sel2 0 0 vdd_log vdd_log reg_sel2 sky130_fd_sc_hd__dfxtp_1
r_sel0    reg_sel0 sel0 1k
r_sel1    reg_sel1 sel1 1k
r_sel2    reg_sel2 sel2 1k

* ----------------------------------------------------------------------------
* Slicer inputs
* ----------------------------------------------------------------------------
* PRBS7 in every stream at its own phase, at +-10 or +-150 mV a side. The
* large bits give the fastest decisions and the small ones the slowest.
v_cm      vcm 0 {vdd-0.6}
v_th      src_th 0 {vdd-0.6}
r_th      src_th vmid 1k
c_th      vmid 0 2p

v_d0      pat_d0 0 pwl( 0 0.15 40p 0.15 1.21n 0.15 1.29n -0.01 2.46n -0.01
+         2.54n -0.15 3.71n -0.15 3.79n -0.01 4.96n -0.01 5.04n -0.15 6.21n
+         -0.15 6.29n -0.01 8.71n -0.01 8.79n 0.15 9.96n 0.15 10.04n -0.15
+         14.96n -0.15 15.04n -0.01 16.21n -0.01 16.29n 0.15 17.46n 0.15
+         17.54n 0.01 18.71n 0.01 18.79n -0.01 22.46n -0.01 22.54n -0.15
+         23.71n -0.15 23.79n 0.15 24.96n 0.15 25.04n -0.15 26.21n -0.15
+         26.29n 0.01 27.46n 0.01 27.54n -0.01 29.96n -0.01 30.04n -0.15
+         31.21n -0.15 31.29n 0.01 33.71n 0.01 33.79n 0.15 34.96n 0.15 35.04n
+         0.01 36.21n 0.01 36.29n -0.01 37.46n -0.01 37.54n -0.15 38.71n -0.15
+         38.79n 0.15 39.96n 0.15 40.04n -0.01 41.21n -0.01 41.29n -0.15
+         43.71n -0.15 43.79n 0.01 44.96n 0.01 45.04n -0.15 46.21n -0.15
+         46.29n 0.01 47.46n 0.01 47.54n 0.15 48.71n 0.15 48.79n -0.15 49.96n
+         -0.15 50.04n -0.01 51.21n -0.01 51.29n 0.15 54.96n 0.15 55.04n -0.15
+         56.21n -0.15 56.29n 0.01 57.46n 0.01 57.54n -0.15 58.71n -0.15
+         58.79n 0.15 59.96n 0.15 60.04n -0.01 62.46n -0.01 62.54n 0.01 63.71n
+         0.01 63.79n 0.15 66.21n 0.15 66.29n 0.01 67.46n 0.01 67.54n 0.15
+         68.71n 0.15 68.79n -0.01 69.96n -0.01 70.04n 0.01 71.21n 0.01 71.29n
+         -0.15 72.46n -0.15 72.54n -0.01 73.71n -0.01 73.79n -0.15 76.21n
+         -0.15 76.29n 0.15 77.46n 0.15 77.54n 0.01 78.71n 0.01 78.79n 0.15
+         79.96n 0.15 80.04n -0.15 82.46n -0.15 82.54n -0.01 83.71n -0.01
+         83.79n 0.01 84.96n 0.01 85.04n -0.15 87.46n -0.15 87.54n 0.01 88.71n
+         0.01 88.79n -0.01 89.96n -0.01 90.04n -0.15 91.21n -0.15 91.29n 0.01
+         92.46n 0.01 92.54n 0.15 93.71n 0.15 93.79n -0.01 94.96n -0.01 95.04n
+         0.15 96.21n 0.15 96.29n 0.01 97.46n 0.01 97.54n -0.15 98.71n -0.15
+         98.79n 0.15 99.96n 0.15 100.04n -0.15 101.21n -0.15 101.29n 0.15
+         103.71n 0.15 103.79n -0.15 104.96n -0.15 105.04n 0.15 106.21n 0.15
+         106.29n 0.01 109.96n 0.01 110.04n -0.01 111.21n -0.01 111.29n 0.01
+         113.71n 0.01 113.79n -0.15 114.96n -0.15 115.04n -0.01 117.46n -0.01
+         117.54n 0.01 119.96n 0.01 120.04n -0.01 121.21n -0.01 121.29n 0.15
+         122.46n 0.15 122.54n -0.15 123.71n -0.15 123.79n -0.01 124.96n -0.01
+         125.04n 0.01 126.21n 0.01 126.29n -0.01 127.46n -0.01 127.54n 0.01
+         128.71n 0.01 128.79n 0.15 129.96n 0.15 130.04n 0.01 131.21n 0.01
+         131.29n -0.15 132.46n -0.15 132.54n 0.01 136.21n 0.01 136.29n -0.15
+         138.71n -0.15 138.79n 0.15 141.21n 0.15 141.29n -0.01 143.71n -0.01
+         143.79n 0.15 144.96n 0.15 145.04n -0.01 146.21n -0.01 146.29n 0.01
+         147.46n 0.01 147.54n -0.01 148.71n -0.01 148.79n 0.15 149.96n 0.15
+         150.04n -0.01 151.21n -0.01 151.29n 0.15 153.71n 0.15 153.79n 0.01
+         156.21n 0.01 156.29n 0.15 158.71n 0.15 158.75n 0.15) r=0 td=375p
v_d1      pat_d1 0 pwl( 0 0 40p 0.15 1.21n 0.15 1.29n -0.01 2.46n -0.01 2.54n
+         -0.15 4.96n -0.15 5.04n 0.01 6.21n 0.01 6.29n -0.15 7.46n -0.15
+         7.54n 0.01 8.71n 0.01 8.79n 0.15 9.96n 0.15 10.04n -0.15 11.21n
+         -0.15 11.29n -0.01 12.46n -0.01 12.54n 0.15 16.21n 0.15 16.29n -0.15
+         17.46n -0.15 17.54n 0.01 18.71n 0.01 18.79n -0.15 19.96n -0.15
+         20.04n 0.15 21.21n 0.15 21.29n -0.01 23.71n -0.01 23.79n 0.01 24.96n
+         0.01 25.04n 0.15 27.46n 0.15 27.54n 0.01 28.71n 0.01 28.79n 0.15
+         29.96n 0.15 30.04n -0.01 31.21n -0.01 31.29n 0.01 32.46n 0.01 32.54n
+         -0.15 33.71n -0.15 33.79n -0.01 34.96n -0.01 35.04n -0.15 37.46n
+         -0.15 37.54n 0.15 38.71n 0.15 38.79n 0.01 39.96n 0.01 40.04n 0.15
+         41.21n 0.15 41.29n -0.15 43.71n -0.15 43.79n -0.01 44.96n -0.01
+         45.04n 0.01 46.21n 0.01 46.29n -0.15 48.71n -0.15 48.79n 0.01 49.96n
+         0.01 50.04n -0.01 51.21n -0.01 51.29n -0.15 52.46n -0.15 52.54n 0.01
+         53.71n 0.01 53.79n 0.15 54.96n 0.15 55.04n -0.01 56.21n -0.01 56.29n
+         0.15 57.46n 0.15 57.54n 0.01 58.71n 0.01 58.79n -0.15 59.96n -0.15
+         60.04n 0.15 61.21n 0.15 61.29n -0.15 62.46n -0.15 62.54n 0.15 64.96n
+         0.15 65.04n -0.15 66.21n -0.15 66.29n 0.15 67.46n 0.15 67.54n 0.01
+         71.21n 0.01 71.29n -0.01 72.46n -0.01 72.54n 0.01 74.96n 0.01 75.04n
+         -0.15 76.21n -0.15 76.29n -0.01 78.71n -0.01 78.79n 0.01 81.21n 0.01
+         81.29n -0.01 82.46n -0.01 82.54n 0.15 83.71n 0.15 83.79n -0.15
+         84.96n -0.15 85.04n -0.01 86.21n -0.01 86.29n 0.01 87.46n 0.01
+         87.54n -0.01 88.71n -0.01 88.79n 0.01 89.96n 0.01 90.04n 0.15 91.21n
+         0.15 91.29n 0.01 92.46n 0.01 92.54n -0.15 93.71n -0.15 93.79n 0.01
+         97.46n 0.01 97.54n -0.15 99.96n -0.15 100.04n 0.15 102.46n 0.15
+         102.54n -0.01 104.96n -0.01 105.04n 0.15 106.21n 0.15 106.29n -0.01
+         107.46n -0.01 107.54n 0.01 108.71n 0.01 108.79n -0.01 109.96n -0.01
+         110.04n 0.15 111.21n 0.15 111.29n -0.01 112.46n -0.01 112.54n 0.15
+         114.96n 0.15 115.04n 0.01 117.46n 0.01 117.54n 0.15 121.21n 0.15
+         121.29n -0.01 122.46n -0.01 122.54n -0.15 123.71n -0.15 123.79n
+         -0.01 124.96n -0.01 125.04n -0.15 126.21n -0.15 126.29n -0.01
+         128.71n -0.01 128.79n 0.15 129.96n 0.15 130.04n -0.15 134.96n -0.15
+         135.04n -0.01 136.21n -0.01 136.29n 0.15 137.46n 0.15 137.54n 0.01
+         138.71n 0.01 138.79n -0.01 142.46n -0.01 142.54n -0.15 143.71n -0.15
+         143.79n 0.15 144.96n 0.15 145.04n -0.15 146.21n -0.15 146.29n 0.01
+         147.46n 0.01 147.54n -0.01 149.96n -0.01 150.04n -0.15 151.21n -0.15
+         151.29n 0.01 153.71n 0.01 153.79n 0.15 154.96n 0.15 155.04n 0.01
+         156.21n 0.01 156.29n -0.01 157.46n -0.01 157.54n -0.15 158.71n -0.15
+         158.75n 0) r=0 td=1n
v_e0      pat_e0 0 pwl( 0 0.08 40p 0.01 1.21n 0.01 1.29n 0.15 2.46n 0.15 2.54n
+         -0.15 4.96n -0.15 5.04n -0.01 6.21n -0.01 6.29n 0.01 7.46n 0.01
+         7.54n -0.15 9.96n -0.15 10.04n 0.01 11.21n 0.01 11.29n -0.01 12.46n
+         -0.01 12.54n -0.15 13.71n -0.15 13.79n 0.01 14.96n 0.01 15.04n 0.15
+         16.21n 0.15 16.29n -0.01 17.46n -0.01 17.54n 0.15 18.71n 0.15 18.79n
+         0.01 19.96n 0.01 20.04n -0.15 21.21n -0.15 21.29n 0.15 22.46n 0.15
+         22.54n -0.15 23.71n -0.15 23.79n 0.15 26.21n 0.15 26.29n -0.15
+         27.46n -0.15 27.54n 0.15 28.71n 0.15 28.79n 0.01 32.46n 0.01 32.54n
+         -0.01 33.71n -0.01 33.79n 0.01 36.21n 0.01 36.29n -0.15 37.46n -0.15
+         37.54n -0.01 39.96n -0.01 40.04n 0.01 42.46n 0.01 42.54n -0.01
+         43.71n -0.01 43.79n 0.15 44.96n 0.15 45.04n -0.15 46.21n -0.15
+         46.29n -0.01 47.46n -0.01 47.54n 0.01 48.71n 0.01 48.79n -0.01
+         49.96n -0.01 50.04n 0.01 51.21n 0.01 51.29n 0.15 52.46n 0.15 52.54n
+         0.01 53.71n 0.01 53.79n -0.15 54.96n -0.15 55.04n 0.01 58.71n 0.01
+         58.79n -0.15 61.21n -0.15 61.29n 0.15 63.71n 0.15 63.79n -0.01
+         66.21n -0.01 66.29n 0.15 67.46n 0.15 67.54n -0.01 68.71n -0.01
+         68.79n 0.01 69.96n 0.01 70.04n -0.01 71.21n -0.01 71.29n 0.15 72.46n
+         0.15 72.54n -0.01 73.71n -0.01 73.79n 0.15 76.21n 0.15 76.29n 0.01
+         78.71n 0.01 78.79n 0.15 82.46n 0.15 82.54n -0.01 83.71n -0.01 83.79n
+         -0.15 84.96n -0.15 85.04n -0.01 86.21n -0.01 86.29n -0.15 87.46n
+         -0.15 87.54n -0.01 89.96n -0.01 90.04n 0.15 91.21n 0.15 91.29n -0.15
+         96.21n -0.15 96.29n -0.01 97.46n -0.01 97.54n 0.15 98.71n 0.15
+         98.79n 0.01 99.96n 0.01 100.04n -0.01 103.71n -0.01 103.79n -0.15
+         104.96n -0.15 105.04n 0.15 106.21n 0.15 106.29n -0.15 107.46n -0.15
+         107.54n 0.01 108.71n 0.01 108.79n -0.01 111.21n -0.01 111.29n -0.15
+         112.46n -0.15 112.54n 0.01 114.96n 0.01 115.04n 0.15 116.21n 0.15
+         116.29n 0.01 117.46n 0.01 117.54n -0.01 118.71n -0.01 118.79n -0.15
+         119.96n -0.15 120.04n 0.15 121.21n 0.15 121.29n -0.01 122.46n -0.01
+         122.54n -0.15 124.96n -0.15 125.04n 0.01 126.21n 0.01 126.29n -0.15
+         127.46n -0.15 127.54n 0.01 128.71n 0.01 128.79n 0.15 129.96n 0.15
+         130.04n -0.15 131.21n -0.15 131.29n -0.01 132.46n -0.01 132.54n 0.15
+         136.21n 0.15 136.29n -0.15 137.46n -0.15 137.54n 0.01 138.71n 0.01
+         138.79n -0.15 139.96n -0.15 140.04n 0.15 141.21n 0.15 141.29n -0.01
+         143.71n -0.01 143.79n 0.01 144.96n 0.01 145.04n 0.15 147.46n 0.15
+         147.54n 0.01 148.71n 0.01 148.79n 0.15 149.96n 0.15 150.04n -0.01
+         151.21n -0.01 151.29n 0.01 152.46n 0.01 152.54n -0.15 153.71n -0.15
+         153.79n -0.01 154.96n -0.01 155.04n -0.15 157.46n -0.15 157.54n 0.15
+         158.71n 0.15 158.75n 0.08) r=0 td=687.5p
v_e1      pat_e1 0 pwl( 0 -0.01 40p -0.01 1.21n -0.01 1.29n 0.01 3.71n 0.01
+         3.79n -0.01 4.96n -0.01 5.04n 0.15 6.21n 0.15 6.29n -0.15 7.46n
+         -0.15 7.54n -0.01 8.71n -0.01 8.79n 0.01 9.96n 0.01 10.04n -0.01
+         11.21n -0.01 11.29n 0.01 12.46n 0.01 12.54n 0.15 13.71n 0.15 13.79n
+         0.01 14.96n 0.01 15.04n -0.15 16.21n -0.15 16.29n 0.01 19.96n 0.01
+         20.04n -0.15 22.46n -0.15 22.54n 0.15 24.96n 0.15 25.04n -0.01
+         27.46n -0.01 27.54n 0.15 28.71n 0.15 28.79n -0.01 29.96n -0.01
+         30.04n 0.01 31.21n 0.01 31.29n -0.01 32.46n -0.01 32.54n 0.15 33.71n
+         0.15 33.79n -0.01 34.96n -0.01 35.04n 0.15 37.46n 0.15 37.54n 0.01
+         39.96n 0.01 40.04n 0.15 43.71n 0.15 43.79n -0.01 44.96n -0.01 45.04n
+         -0.15 46.21n -0.15 46.29n -0.01 47.46n -0.01 47.54n -0.15 48.71n
+         -0.15 48.79n -0.01 51.21n -0.01 51.29n 0.15 52.46n 0.15 52.54n -0.15
+         57.46n -0.15 57.54n -0.01 58.71n -0.01 58.79n 0.15 59.96n 0.15
+         60.04n 0.01 61.21n 0.01 61.29n -0.01 64.96n -0.01 65.04n -0.15
+         66.21n -0.15 66.29n 0.15 67.46n 0.15 67.54n -0.15 68.71n -0.15
+         68.79n 0.01 69.96n 0.01 70.04n -0.01 72.46n -0.01 72.54n -0.15
+         73.71n -0.15 73.79n 0.01 76.21n 0.01 76.29n 0.15 77.46n 0.15 77.54n
+         0.01 78.71n 0.01 78.79n -0.01 79.96n -0.01 80.04n -0.15 81.21n -0.15
+         81.29n 0.15 82.46n 0.15 82.54n -0.01 83.71n -0.01 83.79n -0.15
+         86.21n -0.15 86.29n 0.01 87.46n 0.01 87.54n -0.15 88.71n -0.15
+         88.79n 0.01 89.96n 0.01 90.04n 0.15 91.21n 0.15 91.29n -0.15 92.46n
+         -0.15 92.54n -0.01 93.71n -0.01 93.79n 0.15 97.46n 0.15 97.54n -0.15
+         98.71n -0.15 98.79n 0.01 99.96n 0.01 100.04n -0.15 101.21n -0.15
+         101.29n 0.15 102.46n 0.15 102.54n -0.01 104.96n -0.01 105.04n 0.01
+         106.21n 0.01 106.29n 0.15 108.71n 0.15 108.79n 0.01 109.96n 0.01
+         110.04n 0.15 111.21n 0.15 111.29n -0.01 112.46n -0.01 112.54n 0.01
+         113.71n 0.01 113.79n -0.15 114.96n -0.15 115.04n -0.01 116.21n -0.01
+         116.29n -0.15 118.71n -0.15 118.79n 0.15 119.96n 0.15 120.04n 0.01
+         121.21n 0.01 121.29n 0.15 122.46n 0.15 122.54n -0.15 124.96n -0.15
+         125.04n -0.01 126.21n -0.01 126.29n 0.01 127.46n 0.01 127.54n -0.15
+         129.96n -0.15 130.04n 0.01 131.21n 0.01 131.29n -0.01 132.46n -0.01
+         132.54n -0.15 133.71n -0.15 133.79n 0.01 134.96n 0.01 135.04n 0.15
+         136.21n 0.15 136.29n -0.01 137.46n -0.01 137.54n 0.15 138.71n 0.15
+         138.79n 0.01 139.96n 0.01 140.04n -0.15 141.21n -0.15 141.29n 0.15
+         142.46n 0.15 142.54n -0.15 143.71n -0.15 143.79n 0.15 146.21n 0.15
+         146.29n -0.15 147.46n -0.15 147.54n 0.15 148.71n 0.15 148.79n 0.01
+         152.46n 0.01 152.54n -0.01 153.71n -0.01 153.79n 0.01 156.21n 0.01
+         156.29n -0.15 157.46n -0.15 157.54n -0.01 158.71n -0.01 158.75n
+         -0.01) r=0 td=1.3125n
v_s       pat_s 0 pwl( 0 -0.15 1.477578n -0.15 1.557578n 0.15 4.016641n 0.15
+         4.096641n -0.01 6.555703n -0.01 6.635703n 0.15 7.825234n 0.15
+         7.905234n -0.01 9.094766n -0.01 9.174766n 0.01 10.364297n 0.01
+         10.444297n -0.01 11.633828n -0.01 11.713828n 0.15 12.903359n 0.15
+         12.983359n -0.01 14.172891n -0.01 14.252891n 0.15 16.711953n 0.15
+         16.791953n 0.01 19.251016n 0.01 19.331016n 0.15 23.059609n 0.15
+         23.139609n -0.01 24.329141n -0.01 24.409141n -0.15 25.579141n -0.15
+         25.659141n -0.01 26.829141n -0.01 26.909141n -0.15 28.079141n -0.15
+         28.159141n -0.01 30.579141n -0.01 30.659141n 0.15 31.848672n 0.15
+         31.928672n -0.15 36.926797n -0.15 37.006797n -0.01 38.196328n -0.01
+         38.276328n 0.15 39.465859n 0.15 39.545859n 0.01 40.735391n 0.01
+         40.815391n -0.01 44.543984n -0.01 44.623984n -0.15 45.813516n -0.15
+         45.893516n 0.15 47.083047n 0.15 47.163047n -0.15 48.352578n -0.15
+         48.432578n 0.01 49.622109n 0.01 49.702109n -0.01 52.161172n -0.01
+         52.241172n -0.15 53.430703n -0.15 53.510703n 0.01 55.969766n 0.01
+         56.049766n 0.15 57.239297n 0.15 57.319297n 0.01 58.508828n 0.01
+         58.588828n -0.01 59.778359n -0.01 59.858359n -0.15 61.047891n -0.15
+         61.127891n 0.15 62.317422n 0.15 62.397422n -0.01 63.586953n -0.01
+         63.666953n -0.15 66.126016n -0.15 66.206016n 0.01 67.395547n 0.01
+         67.475547n -0.15 68.665078n -0.15 68.745078n 0.01 69.934609n 0.01
+         70.014609n 0.15 71.184609n 0.15 71.264609n -0.15 72.434609n -0.15
+         72.514609n -0.01 73.684609n -0.01 73.764609n 0.15 77.454141n 0.15
+         77.534141n -0.15 78.723672n -0.15 78.803672n 0.01 79.993203n 0.01
+         80.073203n -0.15 81.262734n -0.15 81.342734n 0.15 82.532266n 0.15
+         82.612266n -0.01 85.071328n -0.01 85.151328n 0.01 86.340859n 0.01
+         86.420859n 0.15 88.879922n 0.15 88.959922n 0.01 90.149453n 0.01
+         90.229453n 0.15 91.418984n 0.15 91.498984n -0.01 92.688516n -0.01
+         92.768516n 0.01 93.958047n 0.01 94.038047n -0.15 95.227578n -0.15
+         95.307578n -0.01 96.497109n -0.01 96.577109n -0.15 99.036172n -0.15
+         99.116172n 0.15 100.305703n 0.15 100.385703n 0.01 101.573281n 0.01
+         101.653281n 0.15 102.823281n 0.15 102.903281n -0.15 105.323281n
+         -0.15 105.403281n -0.01 106.573281n -0.01 106.653281n 0.01
+         107.823281n 0.01 107.903281n -0.15 110.323281n -0.15 110.403281n
+         0.01 111.573281n 0.01 111.653281n -0.01 112.823281n -0.01
+         112.903281n -0.15 114.073281n -0.15 114.153281n 0.01 115.323281n
+         0.01 115.403281n 0.15 116.573281n 0.15 116.653281n -0.01 117.823281n
+         -0.01 117.903281n 0.15 119.073281n 0.15 119.153281n 0.01 120.323281n
+         0.01 120.403281n -0.15 121.573281n -0.15 121.653281n 0.15)

e_d0_p    drv_d0_p vcm pat_d0 0 1
e_d0_n    vcm drv_d0_n pat_d0 0 1
r_d0_p    drv_d0_p in_d0_p 600
r_d0_n    drv_d0_n in_d0_n 600
e_d1_p    drv_d1_p vcm pat_d1 0 1
e_d1_n    vcm drv_d1_n pat_d1 0 1
r_d1_p    drv_d1_p in_d1_p 600
r_d1_n    drv_d1_n in_d1_n 600
e_e0_p    drv_e0_p vcm pat_e0 0 1
e_e0_n    vcm drv_e0_n pat_e0 0 1
r_e0_p    drv_e0_p in_e0_p 600
r_e0_n    drv_e0_n in_e0_n 600
e_e1_p    drv_e1_p vcm pat_e1 0 1
e_e1_n    vcm drv_e1_n pat_e1 0 1
r_e1_p    drv_e1_p in_e1_p 600
r_e1_n    drv_e1_n in_e1_n 600
e_s_p     drv_s_p vcm pat_s 0 1
e_s_n     vcm drv_s_n pat_s 0 1
r_s_p     drv_s_p in_s_p 600
r_s_n     drv_s_n in_s_n 600

* trims at zero, each bit through 1 kohm
v_trim    src_trim 0 0
r_td0_0   src_trim trim_d0_0 1k
r_td0_1   src_trim trim_d0_1 1k
r_td0_2   src_trim trim_d0_2 1k
r_td0_3   src_trim trim_d0_3 1k
r_td0_4   src_trim trim_d0_4 1k
r_td0_5   src_trim trim_d0_5 1k
r_td0_6   src_trim trim_d0_6 1k
r_td1_0   src_trim trim_d1_0 1k
r_td1_1   src_trim trim_d1_1 1k
r_td1_2   src_trim trim_d1_2 1k
r_td1_3   src_trim trim_d1_3 1k
r_td1_4   src_trim trim_d1_4 1k
r_td1_5   src_trim trim_d1_5 1k
r_td1_6   src_trim trim_d1_6 1k
r_te0_0   src_trim trim_e0_0 1k
r_te0_1   src_trim trim_e0_1 1k
r_te0_2   src_trim trim_e0_2 1k
r_te0_3   src_trim trim_e0_3 1k
r_te0_4   src_trim trim_e0_4 1k
r_te0_5   src_trim trim_e0_5 1k
r_te0_6   src_trim trim_e0_6 1k
r_te1_0   src_trim trim_e1_0 1k
r_te1_1   src_trim trim_e1_1 1k
r_te1_2   src_trim trim_e1_2 1k
r_te1_3   src_trim trim_e1_3 1k
r_te1_4   src_trim trim_e1_4 1k
r_te1_5   src_trim trim_e1_5 1k
r_te1_6   src_trim trim_e1_6 1k
r_ts_0    src_trim trim_s_0 1k
r_ts_1    src_trim trim_s_1 1k
r_ts_2    src_trim trim_s_2 1k
r_ts_3    src_trim trim_s_3 1k
r_ts_4    src_trim trim_s_4 1k
r_ts_5    src_trim trim_s_5 1k
r_ts_6    src_trim trim_s_6 1k

* ----------------------------------------------------------------------------
* Slicers
* ----------------------------------------------------------------------------
xsa_d0  in_d0_p in_d0_n vmid vmid ck_d
+        trim_d0_0 trim_d0_1 trim_d0_2 trim_d0_3 trim_d0_4 trim_d0_5 trim_d0_6 d0 d0_b vdd_sa 0 strongarm
xsa_d1  in_d1_p in_d1_n vmid vmid ckb_d
+        trim_d1_0 trim_d1_1 trim_d1_2 trim_d1_3 trim_d1_4 trim_d1_5 trim_d1_6 d1 d1_b vdd_sa 0 strongarm
xsa_e0  in_e0_p in_e0_n vmid vmid ck_e
+        trim_e0_0 trim_e0_1 trim_e0_2 trim_e0_3 trim_e0_4 trim_e0_5 trim_e0_6 e0 e0_b vdd_sa 0 strongarm
xsa_e1  in_e1_p in_e1_n vmid vmid ckb_e
+        trim_e1_0 trim_e1_1 trim_e1_2 trim_e1_3 trim_e1_4 trim_e1_5 trim_e1_6 e1 e1_b vdd_sa 0 strongarm
xsa_s   in_s_p in_s_n vmid vmid ck_s
+        trim_s_0 trim_s_1 trim_s_2 trim_s_3 trim_s_4 trim_s_5 trim_s_6 s s_b vdd_sa 0 strongarm

* ----------------------------------------------------------------------------
* Deserialiser and logic load
* ----------------------------------------------------------------------------
xdut      d0 d1 e0 e1 s ck_d ckb_d ck_e ckb_e ck_sq ckb_sq sel0 sel1 sel2
+         word0 word1 word2 word3 word4 word5 word6 word7 word8 word9
+         word10 word11 word12 word13 word14 word15 word16 word17 word18 word19
+         clk200 vdd_des 0 deser

* each word bit into one flop D pin and 10 fF, clk200 into 20 flops
xlog0     clk200 word0  0 0 vdd_log vdd_log log0  sky130_fd_sc_hd__dfxtp_1
xlog1     clk200 word1  0 0 vdd_log vdd_log log1  sky130_fd_sc_hd__dfxtp_1
xlog2     clk200 word2  0 0 vdd_log vdd_log log2  sky130_fd_sc_hd__dfxtp_1
xlog3     clk200 word3  0 0 vdd_log vdd_log log3  sky130_fd_sc_hd__dfxtp_1
xlog4     clk200 word4  0 0 vdd_log vdd_log log4  sky130_fd_sc_hd__dfxtp_1
xlog5     clk200 word5  0 0 vdd_log vdd_log log5  sky130_fd_sc_hd__dfxtp_1
xlog6     clk200 word6  0 0 vdd_log vdd_log log6  sky130_fd_sc_hd__dfxtp_1
xlog7     clk200 word7  0 0 vdd_log vdd_log log7  sky130_fd_sc_hd__dfxtp_1
xlog8     clk200 word8  0 0 vdd_log vdd_log log8  sky130_fd_sc_hd__dfxtp_1
xlog9     clk200 word9  0 0 vdd_log vdd_log log9  sky130_fd_sc_hd__dfxtp_1
xlog10    clk200 word10 0 0 vdd_log vdd_log log10 sky130_fd_sc_hd__dfxtp_1
xlog11    clk200 word11 0 0 vdd_log vdd_log log11 sky130_fd_sc_hd__dfxtp_1
xlog12    clk200 word12 0 0 vdd_log vdd_log log12 sky130_fd_sc_hd__dfxtp_1
xlog13    clk200 word13 0 0 vdd_log vdd_log log13 sky130_fd_sc_hd__dfxtp_1
xlog14    clk200 word14 0 0 vdd_log vdd_log log14 sky130_fd_sc_hd__dfxtp_1
xlog15    clk200 word15 0 0 vdd_log vdd_log log15 sky130_fd_sc_hd__dfxtp_1
xlog16    clk200 word16 0 0 vdd_log vdd_log log16 sky130_fd_sc_hd__dfxtp_1
xlog17    clk200 word17 0 0 vdd_log vdd_log log17 sky130_fd_sc_hd__dfxtp_1
xlog18    clk200 word18 0 0 vdd_log vdd_log log18 sky130_fd_sc_hd__dfxtp_1
xlog19    clk200 word19 0 0 vdd_log vdd_log log19 sky130_fd_sc_hd__dfxtp_1
c_word0   word0  0 10f
c_word1   word1  0 10f
c_word2   word2  0 10f
c_word3   word3  0 10f
c_word4   word4  0 10f
c_word5   word5  0 10f
c_word6   word6  0 10f
c_word7   word7  0 10f
c_word8   word8  0 10f
c_word9   word9  0 10f
c_word10  word10 0 10f
c_word11  word11 0 10f
c_word12  word12 0 10f
c_word13  word13 0 10f
c_word14  word14 0 10f
c_word15  word15 0 10f
c_word16  word16 0 10f
c_word17  word17 0 10f
c_word18  word18 0 10f
c_word19  word19 0 10f
c_clk200  clk200 0 40f
* clk200 also clocks the three sel flops above

.option klu
.tran 10p 120.25n 0 20p

.save v(ck_d) v(ck_e) v(ckb_d) v(ckb_e) v(clk200) v(d0) v(d1) v(e0) v(e1)
+     v(mask) v(pat_d0) v(pat_d1) v(pat_e0) v(pat_e1) v(pat_s) v(s)
+     v(scan_code) v(sel2) v(vdd_des) v(word0) v(word1) v(word10) v(word11)
+     v(word12) v(word13) v(word14) v(word15) v(word16) v(word17) v(word18)
+     v(word19) v(word2) v(word3) v(word4) v(word5) v(word6) v(word7) v(word8)
+     v(word9) v(xdut.cap_clk) v(xdut.ckb_sq_t) v(xdut.cmp_a) v(xdut.cmp_b)
+     v(xdut.ctl_ck_d) v(xdut.ctl_ck_e) v(xdut.ctl_ckb_d) v(xdut.ctl_ckb_e)
+     v(xdut.d0_r) v(xdut.d0_s1) v(xdut.d0_s2) v(xdut.d0_s3) v(xdut.d1_r)
+     v(xdut.d1_s1) v(xdut.d1_s2) v(xdut.d1_s3) v(xdut.div_a) v(xdut.div_bn)
+     v(xdut.div_p) v(xdut.e0_r) v(xdut.e0_s1) v(xdut.e0_s2) v(xdut.e0_s3)
+     v(xdut.e1_r) v(xdut.e1_s1) v(xdut.e1_s2) v(xdut.e1_s3) v(xdut.en_d0)
+     v(xdut.en_d1) v(xdut.en_e0) v(xdut.en_e1) v(xdut.en_sa) v(xdut.en_sb)
+     v(xdut.h0_d0) v(xdut.h0_d1) v(xdut.h0_e0) v(xdut.h0_e1) v(xdut.h0_s)
+     v(xdut.h1_d0) v(xdut.h1_d1) v(xdut.h1_e0) v(xdut.h1_e1) v(xdut.h1_s)
+     v(xdut.h2_d0) v(xdut.h2_d1) v(xdut.h2_e0) v(xdut.h2_e1) v(xdut.h2_s)
+     v(xdut.h3_d0) v(xdut.h3_d1) v(xdut.h3_e0) v(xdut.h3_e1) v(xdut.h3_s)
+     v(xdut.load_d0) v(xdut.load_d1) v(xdut.load_e0) v(xdut.load_e1)
+     v(xdut.load_sa) v(xdut.load_sb) v(xdut.match) v(xdut.pre_d1a)
+     v(xdut.pre_d1b) v(xdut.pulse0) v(xdut.pulse1) v(xdut.run_d0)
+     v(xdut.run_d1) v(xdut.run_e0) v(xdut.run_e1) v(xdut.run_s) v(xdut.s_r)
+     v(xdut.s_s1) v(xdut.s_s2) v(xdut.s_s3) v(xdut.scan_h) v(xdut.scan_p)
+     i(v_des)

.control
set num_threads=1
run

* ----------------------------------------------------------------------------
* Constants
* ----------------------------------------------------------------------------
set tran = $curplot
let per     = 1.25n
let t0      = 1n
let start   = 6n
let step    = 19.5312p
let vsup    = v(vdd_des)[0]
let vth     = vsup/2

* setup and hold of dfxtp_1 D and dlclkp_1 GATE from the kit Liberty at the
* nearest corner, 0.1 ns clock and 0.15 ns data transition
let tsu_ff = 143.7p
let th_ff  = -45.8p
let tsu_cg = 149.0p
let th_cg  = -79.5p
if vsup lt 1.75
  let tsu_ff = 294.1p
  let th_ff  = -85.9p
  let tsu_cg = 301.1p
  let th_cg  = -146.5p
end
if vsup gt 1.85
  let tsu_ff = 105.5p
  let th_ff  = -24.0p
  let tsu_cg = 103.5p
  let th_cg  = -48.7p
end

* ----------------------------------------------------------------------------
* Setup and hold at every flop
* ----------------------------------------------------------------------------
* Every data-pin crossing is placed against its clock's own edge train,
* which is periodic apart from the scan phase. The phase is counted from
* the end of each hold time, so a crossing that falls inside a negative hold
* time before an edge counts as hold of that edge, not setup of it.
* Crossings are skipped during start-up. The scan hold registers and gates
* count only while their branch is selected and skip 5 ns after a sel
* change, as does the sel compare.
let nt   = length(time)
let ta   = time[0,nt-2]
let dt   = time[1,nt-1] - ta
meas tran sw1 when v(sel2)=$&vth rise=1 from=$&start
meas tran sw2 when v(sel2)=$&vth fall=1 from=$&start
let ok   = ta gt start
let live = ok * (((ta lt sw1) + (ta gt sw1 + 5n)) gt 0)
let live = live * (((ta lt sw2) + (ta gt sw2 + 5n)) gt 0)
let on_a = live * (v(sel2)[0,nt-2] lt vth)
let on_b = live * (v(sel2)[0,nt-2] gt vth)
let xsc  = v(scan_code)[0,nt-2]*step
let big  = 1

set dpin  = ( d0 xdut.d0_r xdut.d0_s1 xdut.d0_s2 xdut.d0_s3 xdut.d0_s2
+             xdut.d0_s1 xdut.d0_r d1 xdut.d1_r xdut.d1_s1 xdut.d1_s2
+             xdut.d1_s3 xdut.d1_s2 xdut.d1_s1 xdut.d1_r e0 xdut.e0_r
+             xdut.e0_s1 xdut.e0_s2 xdut.e0_s3 xdut.e0_s2 xdut.e0_s1 xdut.e0_r
+             e1 xdut.e1_r xdut.e1_s1 xdut.e1_s2 xdut.e1_s3 xdut.e1_s2
+             xdut.e1_s1 xdut.e1_r s xdut.s_r xdut.s_s1 xdut.s_s2 xdut.s_s3
+             xdut.s_s2 xdut.s_s1 xdut.s_r xdut.s_s3 xdut.s_s2 xdut.s_s1
+             xdut.s_r xdut.h0_d0 xdut.h1_d0 xdut.h2_d0 xdut.h3_d0 xdut.h0_d1
+             xdut.h1_d1 xdut.h2_d1 xdut.h3_d1 xdut.h0_e0 xdut.h1_e0
+             xdut.h2_e0 xdut.h3_e0 xdut.h0_e1 xdut.h1_e1 xdut.h2_e1
+             xdut.h3_e1 xdut.h0_s xdut.h1_s xdut.h2_s xdut.h3_s xdut.div_bn
+             xdut.div_a xdut.div_p xdut.pulse0 xdut.pulse1 xdut.pulse1
+             xdut.en_d0 xdut.pulse0 xdut.pre_d1a xdut.pre_d1b xdut.cmp_a
+             xdut.cmp_b xdut.match xdut.scan_p xdut.scan_p xdut.scan_h
+             xdut.en_d0 xdut.en_d1 xdut.en_e0 xdut.en_e1 xdut.en_sa
+             xdut.en_sb )
set cpin  = ( xdut.run_d0 xdut.run_d0 xdut.run_d0 xdut.run_d0 xdut.load_d0
+             xdut.load_d0 xdut.load_d0 xdut.load_d0 xdut.run_d1 xdut.run_d1
+             xdut.run_d1 xdut.run_d1 xdut.load_d1 xdut.load_d1 xdut.load_d1
+             xdut.load_d1 xdut.run_e0 xdut.run_e0 xdut.run_e0 xdut.run_e0
+             xdut.load_e0 xdut.load_e0 xdut.load_e0 xdut.load_e0 xdut.run_e1
+             xdut.run_e1 xdut.run_e1 xdut.run_e1 xdut.load_e1 xdut.load_e1
+             xdut.load_e1 xdut.load_e1 xdut.run_s xdut.run_s xdut.run_s
+             xdut.run_s xdut.load_sa xdut.load_sa xdut.load_sa xdut.load_sa
+             xdut.load_sb xdut.load_sb xdut.load_sb xdut.load_sb xdut.cap_clk
+             xdut.cap_clk xdut.cap_clk xdut.cap_clk xdut.cap_clk xdut.cap_clk
+             xdut.cap_clk xdut.cap_clk xdut.cap_clk xdut.cap_clk xdut.cap_clk
+             xdut.cap_clk xdut.cap_clk xdut.cap_clk xdut.cap_clk xdut.cap_clk
+             xdut.cap_clk xdut.cap_clk xdut.cap_clk xdut.cap_clk
+             xdut.ctl_ck_d xdut.ctl_ck_d xdut.ctl_ck_d xdut.ctl_ck_d
+             xdut.ctl_ck_d xdut.ctl_ckb_e xdut.ctl_ckb_d xdut.ctl_ckb_e
+             xdut.ctl_ckb_d xdut.ctl_ck_e xdut.ctl_ck_d xdut.ctl_ck_d ck_d
+             ck_d ckb_e ckb_d ckb_e ck_e ck_d ckb_d xdut.ckb_sq_t
+             xdut.ckb_sq_t )
set nper  = ( 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
+             1 1 1 1 1 1 1 1 1 1 1 1 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4
+             1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 )
set moving = ( 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+              1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+              0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 )
set branch = ( 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+              0 0 0 0 1 1 1 1 2 2 2 2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+              0 0 0 0 0 0 0 0 0 0 3 3 0 0 0 0 0 0 0 0 1 2 )
set group = ( 1 2 2 2 2 2 2 2 1 2 2 2 2 2 2 2 1 2 2 2 2 2 2 2 1 2 2 2 2 2 2 2
+             1 2 2 2 2 2 2 2 2 2 2 2 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3
+             4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 5 5 5 5 5 5 )

let setup_worst = vector(6)*0 + big
let hold_worst  = vector(6)*0 + big
let i = 1
while i le 86
  set dn = $dpin[$&i]
  set cn = $cpin[$&i]
  let np = $nper[$&i]
  let mv = $moving[$&i]
  let br = $branch[$&i]
  let gr = $group[$&i]
  meas tran tref when v($cn)=$&vth rise=2 from=$&start
  meas tran cref find v(scan_code) at=$&tref
  let tref = tref - mv*cref*step
  let sig = v($dn) - vth
  let s0  = sig[0,nt-2]
  let s1  = sig[1,nt-1]
  let use = ok
  if br eq 3
    let use = live
  end
  if br eq 1
    let use = on_a
  end
  if br eq 2
    let use = on_b
  end
  let tsu_x = tsu_ff
  let th_x  = th_ff
  if gr eq 5
    let tsu_x = tsu_cg
    let th_x  = th_cg
  end
  let cr = ((s0*s1) lt 0)*use
  let tx = ta + dt*s0/(s0 - s1 + 1e3*(cr eq 0))
  let ph = tx - tref - mv*xsc - th_x
  let ph = ph - np*per*floor(ph/(np*per))
  let su = cr*(np*per - ph - tsu_x - th_x) + (1 - cr)*big
  let ho = cr*ph + (1 - cr)*big
  if br gt 0
    if (gr eq 5) and (br lt 3)
      let gsu_$&br = su
      let gho_$&br = ho
    end
  end
  let su = vecmin(su)
  let ho = vecmin(ho)
  if su lt setup_worst[$&gr]
    let setup_worst[$&gr] = su
    set setup_pin_$&gr = $dn
  end
  if ho lt hold_worst[$&gr]
    let hold_worst[$&gr] = ho
    set hold_pin_$&gr = $dn
  end
  let i = i + 1
end

let retime_setup  = setup_worst[1]*1e12
let retime_hold   = hold_worst[1]*1e12
let shift_setup   = setup_worst[2]*1e12
let shift_hold    = hold_worst[2]*1e12
let capture_setup = setup_worst[3]*1e12
let capture_hold  = hold_worst[3]*1e12
let data_setup    = vecmin(setup_worst[1,3])*1e12
let data_hold     = vecmin(hold_worst[1,3])*1e12
let control_setup = setup_worst[4]*1e12
let control_hold  = hold_worst[4]*1e12
let gate_setup    = setup_worst[5]*1e12
let gate_hold     = hold_worst[5]*1e12

* ----------------------------------------------------------------------------
* Word delay from the clk200 falling edge
* ----------------------------------------------------------------------------
meas tran tfall when v(clk200)=$&vth fall=2 from=$&start
meas tran trise when v(clk200)=$&vth rise=2 from=$&start
let late  = ta gt start
let dmin  = big
let dmax  = -big
let b = 0
while b lt 20
  let sig = v(word$&b) - vth
  let s0  = sig[0,nt-2]
  let s1  = sig[1,nt-1]
  let cr  = ((s0*s1) lt 0)*late
  let tx  = ta + dt*s0/(s0 - s1 + 1e3*(cr eq 0))
  let ph  = tx - tfall
  let ph  = ph - 4*per*floor(ph/(4*per))
  let lo  = vecmin(cr*ph + (1 - cr)*big)
  let hi  = vecmax(cr*ph - (1 - cr)*big)
  if lo lt dmin
    let dmin = lo
  end
  if hi gt dmax
    let dmax = hi
  end
  let b = b + 1
end
let word_delay_min = dmin*1e12
let word_delay_max = dmax*1e12

* ----------------------------------------------------------------------------
* Words against the slicer inputs
* ----------------------------------------------------------------------------
* Words are read at the clk200 rising edge, as the logic reads them, and
* every slicer input is read at its own sampling edge.
let tstop  = time[nt-1]
let nword  = floor((tstop - trise)/(4*per))
let ncycle = floor((tstop - t0)/per) - 1
let c0     = floor((trise - t0)/per + 0.5)
let ibit   = vector(4*nword)
let tbit   = trise + floor(ibit/4)*4*per + (ibit - 4*floor(ibit/4))*1p
let cyc    = vector(ncycle)
setplot new
set wplot = $curplot
let tbit = {$tran}.tbit
setscale tbit
let jbit = {$tran}.ibit - 4*floor({$tran}.ibit/4)
let b = 0
while b lt 20
  let word$&b = interpolate({$tran}.v(word$&b)) gt {$tran}.vth
  let b = b + 1
end
let w_d0 = (jbit eq 0)*word0 + (jbit eq 1)*word1
+ + (jbit eq 2)*word2 + (jbit eq 3)*word3
let w_d1 = (jbit eq 0)*word4 + (jbit eq 1)*word5
+ + (jbit eq 2)*word6 + (jbit eq 3)*word7
let w_e0 = (jbit eq 0)*word8 + (jbit eq 1)*word9
+ + (jbit eq 2)*word10 + (jbit eq 3)*word11
let w_e1 = (jbit eq 0)*word12 + (jbit eq 1)*word13
+ + (jbit eq 2)*word14 + (jbit eq 3)*word15
let w_s = (jbit eq 0)*word16 + (jbit eq 1)*word17
+ + (jbit eq 2)*word18 + (jbit eq 3)*word19

* input bits, one plot a stream
setplot $tran
let tcyc = t0 + cyc*per + 0*per/4
setplot new
set iplot_d0 = $curplot
let tcyc = {$tran}.tcyc
setscale tcyc
let b_d0 = interpolate({$tran}.v(pat_d0)) gt 0
setplot $tran
let tcyc = t0 + cyc*per + 2*per/4
setplot new
set iplot_d1 = $curplot
let tcyc = {$tran}.tcyc
setscale tcyc
let b_d1 = interpolate({$tran}.v(pat_d1)) gt 0
setplot $tran
let tcyc = t0 + cyc*per + 1*per/4
setplot new
set iplot_e0 = $curplot
let tcyc = {$tran}.tcyc
setscale tcyc
let b_e0 = interpolate({$tran}.v(pat_e0)) gt 0
setplot $tran
let tcyc = t0 + cyc*per + 3*per/4
setplot new
set iplot_e1 = $curplot
let tcyc = {$tran}.tcyc
setscale tcyc
let b_e1 = interpolate({$tran}.v(pat_e1)) gt 0
setplot $tran
let tcyc = t0 + cyc*per
setplot new
set iplot_s = $curplot
let tcyc = {$tran}.tcyc
setscale tcyc
let code = interpolate({$tran}.v(scan_code))
let tscan = tcyc + code*{$tran}.step
setscale tscan
let b_s = interpolate({$tran}.v(pat_s)) gt 0

* latency search, d0 d1 e0 e1
setplot $wplot
let c0     = {$tran}.c0
let nbit   = length(jbit)
let first  = 8
let last   = nbit - 8
let word_errors = 0
let lat = vector(4)
let ref  = {$iplot_d0}.b_d0
let best = nbit
let lag  = 4
while lag le 16
  let lo = c0 - lag + first
  let hi = c0 - lag + last
  if (lo ge 0) and (hi lt length(ref))
    let err = mean(abs(w_d0[$&first,$&last] - ref[$&lo,$&hi]))*(last - first + 1)
    if err lt best
      let best = err
      let lat[0] = lag
    end
  end
  let lag = lag + 1
end
let word_errors = word_errors + best
let lag = lat[0]
let nchk = last - first + 1
echo stream d0 latency $&lag cycles, $&best of $&nchk bits wrong
let ref  = {$iplot_d1}.b_d1
let best = nbit
let lag  = 4
while lag le 16
  let lo = c0 - lag + first
  let hi = c0 - lag + last
  if (lo ge 0) and (hi lt length(ref))
    let err = mean(abs(w_d1[$&first,$&last] - ref[$&lo,$&hi]))*(last - first + 1)
    if err lt best
      let best = err
      let lat[1] = lag
    end
  end
  let lag = lag + 1
end
let word_errors = word_errors + best
let lag = lat[1]
let nchk = last - first + 1
echo stream d1 latency $&lag cycles, $&best of $&nchk bits wrong
let ref  = {$iplot_e0}.b_e0
let best = nbit
let lag  = 4
while lag le 16
  let lo = c0 - lag + first
  let hi = c0 - lag + last
  if (lo ge 0) and (hi lt length(ref))
    let err = mean(abs(w_e0[$&first,$&last] - ref[$&lo,$&hi]))*(last - first + 1)
    if err lt best
      let best = err
      let lat[2] = lag
    end
  end
  let lag = lag + 1
end
let word_errors = word_errors + best
let lag = lat[2]
let nchk = last - first + 1
echo stream e0 latency $&lag cycles, $&best of $&nchk bits wrong
let ref  = {$iplot_e1}.b_e1
let best = nbit
let lag  = 4
while lag le 16
  let lo = c0 - lag + first
  let hi = c0 - lag + last
  if (lo ge 0) and (hi lt length(ref))
    let err = mean(abs(w_e1[$&first,$&last] - ref[$&lo,$&hi]))*(last - first + 1)
    if err lt best
      let best = err
      let lat[3] = lag
    end
  end
  let lag = lag + 1
end
let word_errors = word_errors + best
let lag = lat[3]
let nchk = last - first + 1
echo stream e1 latency $&lag cycles, $&best of $&nchk bits wrong

* Scan samples at the d0 alignment, each counted at its nearest code.
* Samples at negative codes fall in start-up and are not counted.
let lag    = lat[0]
let ref    = {$iplot_s}.b_s
let code   = {$iplot_s}.code
let seen   = vector(64)*0
let wrong  = vector(64)*0
let i = 0
while i lt nbit
  let n  = c0 - lag + i
  let use = (n ge 0) and (n lt length(ref))
  if use
    let use = code[$&n] gt -0.5
  end
  if use
    let o = floor(code[$&n] + 0.5)
    let seen[$&o]  = seen[$&o] + 1
    let wrong[$&o] = wrong[$&o] + abs(w_s[$&i] - ref[$&n])
  end
  let i = i + 1
end
let bad = ((wrong gt 0) + (seen eq 0)) gt 0
let scan_offset_errors = mean(bad)*length(bad)
let scan_samples_min = vecmin(seen)
setplot $tran

* ----------------------------------------------------------------------------
* Scan gate margin at each offset
* ----------------------------------------------------------------------------
* Each enable crossing is binned at its nearest code. The table goes to
* deser_scan.txt in the run folder, with a dash where no crossing fell.
let xc  = v(scan_code)[0,nt-2]
let bin = floor(xc + 0.5)
let gsu = gsu_1 + gsu_2 - big
let gho = gho_1 + gho_2 - big
echo offset sel2 sel1 sel0 samples wrong gate_setup_ps gate_hold_ps > deser_scan.txt
let o = 0
while o lt 64
  let away = big*(bin ne o)
  let fsu = vecmin(gsu + away)*1e12
  let fho = vecmin(gho + away)*1e12
  let ns  = {$wplot}.seen[$&o]
  let nw  = {$wplot}.wrong[$&o]
  let r2 = 0
  let r0 = 0
  if o ge 13
    let r2 = 1
  end
  if o ge 44
    let r2 = 0
    let r0 = 1
  end
  if fsu lt 1e6
    echo $&o $&r2 0 $&r0 $&ns $&nw $&fsu $&fho >> deser_scan.txt
  else
    echo $&o $&r2 0 $&r0 $&ns $&nw - - >> deser_scan.txt
  end
  let bo  = {$wplot}.bad[$&o]
  if bo gt 0
    echo scan offset $&o, $&ns samples, $&nw wrong
  end
  let o = o + 1
end

* ----------------------------------------------------------------------------
* Supply current
* ----------------------------------------------------------------------------
meas tran ides avg i(v_des) from=$&start to=$&tstop
let current = -ides*1e3

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let f = data_setup
echo setup_margin_ps = $&f
let f = data_hold
echo hold_margin_ps = $&f
let f = retime_setup
echo retime_setup_margin_ps = $&f
let f = retime_hold
echo retime_hold_margin_ps = $&f
let f = shift_setup
echo shift_setup_margin_ps = $&f
let f = shift_hold
echo shift_hold_margin_ps = $&f
let f = capture_setup
echo capture_setup_margin_ps = $&f
let f = capture_hold
echo capture_hold_margin_ps = $&f
let f = control_setup
echo control_setup_margin_ps = $&f
let f = control_hold
echo control_hold_margin_ps = $&f
let f = gate_setup
echo gate_setup_margin_ps = $&f
let f = gate_hold
echo gate_hold_margin_ps = $&f
let f = {$wplot}.word_errors
echo word_errors = $&f
let f = {$wplot}.scan_offset_errors
echo scan_offset_errors = $&f
let f = {$wplot}.scan_samples_min
echo scan_samples_min = $&f
let f = word_delay_min
echo word_delay_min_ps = $&f
let f = word_delay_max
echo word_delay_max_ps = $&f
let f = current
echo current_ma = $&f
echo worst setup: retime $setup_pin_1, shift $setup_pin_2, capture $setup_pin_3
echo worst hold: retime $hold_pin_1, shift $hold_pin_2, capture $hold_pin_3
echo worst control: setup $setup_pin_4, hold $hold_pin_4
echo worst gate: setup $setup_pin_5, hold $hold_pin_5
.endc

.end
