* ============================================================================
* bias.sp                     Reference mirror and resistor-tracking leg
* ============================================================================
* Each output is the gate of a unit device at the reference density. A tail
* of current I is L = 0.5 um with a total width of 5 um x I / 100 uA.
*   vbn   CDR interpolator pair and quadrature buffers
*   vbs   scan interpolator pair and its buffers, on a diode of its own
*   vbr   CTLE tails and the threshold DAC's replica, tracking res_high_po

.subckt bias ibias vbn vbs vbr vdd vss

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------
xm_ref  ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5
+       ad=1.45 as=1.45 pd=10.58 ps=10.58

* About 1.5 kohm and 2 pF roll the reference noise off near 50 MHz, well
* below the 800 MHz clocks that couple into each leg through its tails.
xr_filt   ibias vbn vss sky130_fd_pr__res_high_po w=0.35 l=0.6
xc_filt   vbn   vss     sky130_fd_pr__cap_mim_m3_1 w=30 l=33
c_wire    vbn   vss     40f

* ----------------------------------------------------------------------------
* Scan leg
* ----------------------------------------------------------------------------
* The scan pair's tails draw charge from vbs whenever scan_en switches. With
* vbs filtered from the shared diode, that charge came back through it and
* moved vbn by 8 mV at ss (pi bench), so vbs has a diode of its own behind a
* PMOS mirror, whose output impedance keeps the charge on this side.

* 100 uA copy of the reference. With 25 uA the diode's own resistance held
* vbs for a time constant near 30 ns after scan_en rose (ss).
xm_sc_n   sfeed ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5
+         ad=1.45 as=1.45 pd=10.58 ps=10.58

* 64 um holds sfeed near 0.7 V, close to the reference's drain
xm_sc_pd  sfeed sfeed vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=16
+         ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_sc_pm  sref  sfeed vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=16
+         ad=1.16 as=1.16 pd=8.58 ps=8.58

* 4.84 um, not 5, makes up the 2.5 % the copy loses at its lower drain
* voltages, so vbs sits within 1 mV of vbn at tt, ss and ff
xm_sref   sref sref vss vss sky130_fd_pr__nfet_01v8 w=4.84 l=0.5
+         ad=1.4036 as=1.4036 pd=10.26 ps=10.26

xr_filt_s sref  vbs vss sky130_fd_pr__res_high_po w=0.35 l=0.6
xc_filt_s vbs   vss     sky130_fd_pr__cap_mim_m3_1 w=30 l=33
c_wire_s  vbs   vss     40f

* ----------------------------------------------------------------------------
* Resistor-tracking leg
* ----------------------------------------------------------------------------
* The amplifier holds the drain of the unit device xm_unit at VDD/2, so it
* carries VDD / (2 x 29 R), where R is the 800 ohm strip below. A 16-unit
* CTLE tail then drops about VDD/3 on its load of 20/16 R at every resistor
* corner and temperature. The amplifier's tail runs from vbn, so the leg
* has no zero-current state and needs no start-up circuit.

* half-supply set point, about 9 uA
xr_set_top vdd   v_set vss sky130_fd_pr__res_high_po w=0.35 l=100
xr_set_bot v_set vss   vss sky130_fd_pr__res_high_po w=0.35 l=100
xc_set     v_set vss       sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* 29 strips in series, not 30, because the CTLE tails sit at about
* 0.4 V and carry 6 % less per unit than xm_unit at 0.9 V
xr_sense_1  vdd   rs_1  vss sky130_fd_pr__res_high_po w=2.85 l=5.76
xr_sense_2  rs_1  rs_2  vss sky130_fd_pr__res_high_po w=2.85 l=5.76
xr_sense_3  rs_2  rs_3  vss sky130_fd_pr__res_high_po w=2.85 l=5.76
xr_sense_4  rs_3  rs_4  vss sky130_fd_pr__res_high_po w=2.85 l=5.76
xr_sense_5  rs_4  rs_5  vss sky130_fd_pr__res_high_po w=2.85 l=5.76
xr_sense_6  rs_5  rs_6  vss sky130_fd_pr__res_high_po w=2.85 l=5.76
xr_sense_7  rs_6  rs_7  vss sky130_fd_pr__res_high_po w=2.85 l=5.76
xr_sense_8  rs_7  rs_8  vss sky130_fd_pr__res_high_po w=2.85 l=5.76
xr_sense_9  rs_8  rs_9  vss sky130_fd_pr__res_high_po w=2.85 l=5.76
xr_sense_10 rs_9  rs_10 vss sky130_fd_pr__res_high_po w=2.85 l=5.76
xr_sense_11 rs_10 rs_11 vss sky130_fd_pr__res_high_po w=2.85 l=5.76
xr_sense_12 rs_11 rs_12 vss sky130_fd_pr__res_high_po w=2.85 l=5.76
xr_sense_13 rs_12 rs_13 vss sky130_fd_pr__res_high_po w=2.85 l=5.76
xr_sense_14 rs_13 rs_14 vss sky130_fd_pr__res_high_po w=2.85 l=5.76
xr_sense_15 rs_14 rs_15 vss sky130_fd_pr__res_high_po w=2.85 l=5.76
xr_sense_16 rs_15 rs_16 vss sky130_fd_pr__res_high_po w=2.85 l=5.76
xr_sense_17 rs_16 rs_17 vss sky130_fd_pr__res_high_po w=2.85 l=5.76
xr_sense_18 rs_17 rs_18 vss sky130_fd_pr__res_high_po w=2.85 l=5.76
xr_sense_19 rs_18 rs_19 vss sky130_fd_pr__res_high_po w=2.85 l=5.76
xr_sense_20 rs_19 rs_20 vss sky130_fd_pr__res_high_po w=2.85 l=5.76
xr_sense_21 rs_20 rs_21 vss sky130_fd_pr__res_high_po w=2.85 l=5.76
xr_sense_22 rs_21 rs_22 vss sky130_fd_pr__res_high_po w=2.85 l=5.76
xr_sense_23 rs_22 rs_23 vss sky130_fd_pr__res_high_po w=2.85 l=5.76
xr_sense_24 rs_23 rs_24 vss sky130_fd_pr__res_high_po w=2.85 l=5.76
xr_sense_25 rs_24 rs_25 vss sky130_fd_pr__res_high_po w=2.85 l=5.76
xr_sense_26 rs_25 rs_26 vss sky130_fd_pr__res_high_po w=2.85 l=5.76
xr_sense_27 rs_26 rs_27 vss sky130_fd_pr__res_high_po w=2.85 l=5.76
xr_sense_28 rs_27 rs_28 vss sky130_fd_pr__res_high_po w=2.85 l=5.76
xr_sense_29 rs_28 sense vss sky130_fd_pr__res_high_po w=2.85 l=5.76

* unit device, 39 uA at tt
xm_unit sense vbr_drive vss vss sky130_fd_pr__nfet_01v8 w=1.875 l=0.5
+       ad=0.54 as=0.54 pd=4.33 ps=4.33

* amplifier, 10 uA from vbn, output on the set-point side
xm_amp_tail amp_src vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
+           ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_amp_s    amp_d     sense amp_src vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
+           ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_amp_r    vbr_drive v_set amp_src vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
+           ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_load_s   amp_d     amp_d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
+           ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_load_r   vbr_drive amp_d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
+           ad=1.16 as=1.16 pd=8.58 ps=8.58

* Output filter, the same as the other legs. Its MIM is also the loop's
* dominant pole: a 20 mV supply step settled with 14 % overshoot at ff.
xr_filt_r vbr_drive vbr vss sky130_fd_pr__res_high_po w=0.35 l=0.6
xc_filt_r vbr       vss     sky130_fd_pr__cap_mim_m3_1 w=30 l=33
c_wire_r  vbr       vss     40f

.ends bias
