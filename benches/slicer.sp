* slicer: offsets, trim steps, hysteresis and trim codes of five strongarm slicers
* ============================================================================
* slicer.sp                   Slicer offsets, trim steps and hysteresis
* ============================================================================

.option klu

* ----------------------------------------------------------------------------
* Supplies, bias and front end
* ----------------------------------------------------------------------------
vdd       vdd       0         {vdd}
vss       vss       0         0
vsample   sample    0         {MC_MM_SWITCH}
ibias     vdd       ibias     100u
ven       en_drive  0         {vdd}
ren       en_drive  ctle_en   1k

* far-end source at rest
* The AC-coupled source of the lane is left out, because its 100 nF
* coupling capacitors stalled the time step here. At rest it only ties
* the pads together through 50 ohm a side, as these resistors do.
rrest_p   pad_p     rest      50
rrest_n   pad_n     rest      50

* The front end only sets the common mode, read from an operating point.
* $PWD is the project's root, where both signoff and the lane bench start,
* and the lane bench runs this deck from a folder of its own.
.include $PWD/cells/rx_front.sp

* fixed offsets on the positive inputs, zero in the mismatch samples, where
* the mismatch is the offset
.include $PWD/benches/slicer_offsets.sp

* ----------------------------------------------------------------------------
* Clock and threshold
* ----------------------------------------------------------------------------
* The clock starts low, so the first evaluation follows a whole precharge.
vck       cks       0         pulse(0 {vdd} 0.1n 50p 50p 0.575n 1.25n)

* threshold DAC midpoint, set to the common mode by the control section
vmid      mid_s     0         {vdd-0.6}
rmid      mid_s     mid       600
cmid      mid       vss       2p

* ----------------------------------------------------------------------------
* Slicer 0
* ----------------------------------------------------------------------------
vp0       sp0       0         {vdd-0.6}
vn0       sn0       0         {vdd-0.6}
vos0      sp0x      sp0       {vos_d0*(1-MC_MM_SWITCH)}
rp0       sp0x      ip0       600
rn0       sn0       in0       600
cip0      ip0       vss       10f
cin0      in0       vss       10f
rthp0     mid       thp0      600
rthn0     mid       thn0      600
xcb0      cks vss vss vdd vdd ck0 sky130_fd_sc_hd__clkbuf_4

* trim enables
* Each line is driven as the logic will drive it, from a kit inverter of
* a flop's output strength through an estimated route of 300 ohm and 20 fF,
* so the source sets the inverted level. In the step sweep slicer 4 is moved
* onto 1 kohm drive from vk4_*, which otherwise stay open.
vt0_p0    a0_p0     0         0
xd0_p0    a0_p0 vss vss vdd vdd x0_p0 sky130_fd_sc_hd__inv_1
rr0_p0    x0_p0     tp0_0     300
cr0_p0    tp0_0     vss       20f
vt0_p1    a0_p1     0         0
xd0_p1    a0_p1 vss vss vdd vdd x0_p1 sky130_fd_sc_hd__inv_1
rr0_p1    x0_p1     tp0_1     300
cr0_p1    tp0_1     vss       20f
vt0_p2    a0_p2     0         0
xd0_p2    a0_p2 vss vss vdd vdd x0_p2 sky130_fd_sc_hd__inv_1
rr0_p2    x0_p2     tp0_2     300
cr0_p2    tp0_2     vss       20f
vt0_p3    a0_p3     0         0
xd0_p3    a0_p3 vss vss vdd vdd x0_p3 sky130_fd_sc_hd__inv_1
rr0_p3    x0_p3     tp0_3     300
cr0_p3    tp0_3     vss       20f
vt0_p4    a0_p4     0         0
xd0_p4    a0_p4 vss vss vdd vdd x0_p4 sky130_fd_sc_hd__inv_1
rr0_p4    x0_p4     tp0_4     300
cr0_p4    tp0_4     vss       20f
vt0_p5    a0_p5     0         0
xd0_p5    a0_p5 vss vss vdd vdd x0_p5 sky130_fd_sc_hd__inv_1
rr0_p5    x0_p5     tp0_5     300
cr0_p5    tp0_5     vss       20f
vt0_p6    a0_p6     0         0
xd0_p6    a0_p6 vss vss vdd vdd x0_p6 sky130_fd_sc_hd__inv_1
rr0_p6    x0_p6     tp0_6     300
cr0_p6    tp0_6     vss       20f
vt0_n0    a0_n0     0         0
xd0_n0    a0_n0 vss vss vdd vdd x0_n0 sky130_fd_sc_hd__inv_1
rr0_n0    x0_n0     tn0_0     300
cr0_n0    tn0_0     vss       20f
vt0_n1    a0_n1     0         0
xd0_n1    a0_n1 vss vss vdd vdd x0_n1 sky130_fd_sc_hd__inv_1
rr0_n1    x0_n1     tn0_1     300
cr0_n1    tn0_1     vss       20f
vt0_n2    a0_n2     0         0
xd0_n2    a0_n2 vss vss vdd vdd x0_n2 sky130_fd_sc_hd__inv_1
rr0_n2    x0_n2     tn0_2     300
cr0_n2    tn0_2     vss       20f
vt0_n3    a0_n3     0         0
xd0_n3    a0_n3 vss vss vdd vdd x0_n3 sky130_fd_sc_hd__inv_1
rr0_n3    x0_n3     tn0_3     300
cr0_n3    tn0_3     vss       20f
vt0_n4    a0_n4     0         0
xd0_n4    a0_n4 vss vss vdd vdd x0_n4 sky130_fd_sc_hd__inv_1
rr0_n4    x0_n4     tn0_4     300
cr0_n4    tn0_4     vss       20f
vt0_n5    a0_n5     0         0
xd0_n5    a0_n5 vss vss vdd vdd x0_n5 sky130_fd_sc_hd__inv_1
rr0_n5    x0_n5     tn0_5     300
cr0_n5    tn0_5     vss       20f
vt0_n6    a0_n6     0         0
xd0_n6    a0_n6 vss vss vdd vdd x0_n6 sky130_fd_sc_hd__inv_1
rr0_n6    x0_n6     tn0_6     300
cr0_n6    tn0_6     vss       20f

xs0       ip0 in0 thp0 thn0 ck0
+         tp0_0 tp0_1 tp0_2 tp0_3 tp0_4 tp0_5 tp0_6
+         tn0_0 tn0_1 tn0_2 tn0_3 tn0_4 tn0_5 tn0_6
+         q0 qb0 vdd vss strongarm
* retiming flop's data gates and wire
xld0      q0 vss vss vdd vdd qo0 sky130_fd_sc_hd__inv_1
cw0       q0        vss       15f

* ----------------------------------------------------------------------------
* Slicer 1
* ----------------------------------------------------------------------------
vp1       sp1       0         {vdd-0.6}
vn1       sn1       0         {vdd-0.6}
vos1      sp1x      sp1       {vos_d1*(1-MC_MM_SWITCH)}
rp1       sp1x      ip1       600
rn1       sn1       in1       600
cip1      ip1       vss       10f
cin1      in1       vss       10f
rthp1     mid       thp1      600
rthn1     mid       thn1      600
xcb1      cks vss vss vdd vdd ck1 sky130_fd_sc_hd__clkbuf_4
vt1_p0    a1_p0     0         0
xd1_p0    a1_p0 vss vss vdd vdd x1_p0 sky130_fd_sc_hd__inv_1
rr1_p0    x1_p0     tp1_0     300
cr1_p0    tp1_0     vss       20f
vt1_p1    a1_p1     0         0
xd1_p1    a1_p1 vss vss vdd vdd x1_p1 sky130_fd_sc_hd__inv_1
rr1_p1    x1_p1     tp1_1     300
cr1_p1    tp1_1     vss       20f
vt1_p2    a1_p2     0         0
xd1_p2    a1_p2 vss vss vdd vdd x1_p2 sky130_fd_sc_hd__inv_1
rr1_p2    x1_p2     tp1_2     300
cr1_p2    tp1_2     vss       20f
vt1_p3    a1_p3     0         0
xd1_p3    a1_p3 vss vss vdd vdd x1_p3 sky130_fd_sc_hd__inv_1
rr1_p3    x1_p3     tp1_3     300
cr1_p3    tp1_3     vss       20f
vt1_p4    a1_p4     0         0
xd1_p4    a1_p4 vss vss vdd vdd x1_p4 sky130_fd_sc_hd__inv_1
rr1_p4    x1_p4     tp1_4     300
cr1_p4    tp1_4     vss       20f
vt1_p5    a1_p5     0         0
xd1_p5    a1_p5 vss vss vdd vdd x1_p5 sky130_fd_sc_hd__inv_1
rr1_p5    x1_p5     tp1_5     300
cr1_p5    tp1_5     vss       20f
vt1_p6    a1_p6     0         0
xd1_p6    a1_p6 vss vss vdd vdd x1_p6 sky130_fd_sc_hd__inv_1
rr1_p6    x1_p6     tp1_6     300
cr1_p6    tp1_6     vss       20f
vt1_n0    a1_n0     0         0
xd1_n0    a1_n0 vss vss vdd vdd x1_n0 sky130_fd_sc_hd__inv_1
rr1_n0    x1_n0     tn1_0     300
cr1_n0    tn1_0     vss       20f
vt1_n1    a1_n1     0         0
xd1_n1    a1_n1 vss vss vdd vdd x1_n1 sky130_fd_sc_hd__inv_1
rr1_n1    x1_n1     tn1_1     300
cr1_n1    tn1_1     vss       20f
vt1_n2    a1_n2     0         0
xd1_n2    a1_n2 vss vss vdd vdd x1_n2 sky130_fd_sc_hd__inv_1
rr1_n2    x1_n2     tn1_2     300
cr1_n2    tn1_2     vss       20f
vt1_n3    a1_n3     0         0
xd1_n3    a1_n3 vss vss vdd vdd x1_n3 sky130_fd_sc_hd__inv_1
rr1_n3    x1_n3     tn1_3     300
cr1_n3    tn1_3     vss       20f
vt1_n4    a1_n4     0         0
xd1_n4    a1_n4 vss vss vdd vdd x1_n4 sky130_fd_sc_hd__inv_1
rr1_n4    x1_n4     tn1_4     300
cr1_n4    tn1_4     vss       20f
vt1_n5    a1_n5     0         0
xd1_n5    a1_n5 vss vss vdd vdd x1_n5 sky130_fd_sc_hd__inv_1
rr1_n5    x1_n5     tn1_5     300
cr1_n5    tn1_5     vss       20f
vt1_n6    a1_n6     0         0
xd1_n6    a1_n6 vss vss vdd vdd x1_n6 sky130_fd_sc_hd__inv_1
rr1_n6    x1_n6     tn1_6     300
cr1_n6    tn1_6     vss       20f

xs1       ip1 in1 thp1 thn1 ck1
+         tp1_0 tp1_1 tp1_2 tp1_3 tp1_4 tp1_5 tp1_6
+         tn1_0 tn1_1 tn1_2 tn1_3 tn1_4 tn1_5 tn1_6
+         q1 qb1 vdd vss strongarm
xld1      q1 vss vss vdd vdd qo1 sky130_fd_sc_hd__inv_1
cw1       q1        vss       15f

* ----------------------------------------------------------------------------
* Slicer 2
* ----------------------------------------------------------------------------
vp2       sp2       0         {vdd-0.6}
vn2       sn2       0         {vdd-0.6}
vos2      sp2x      sp2       {vos_e0*(1-MC_MM_SWITCH)}
rp2       sp2x      ip2       600
rn2       sn2       in2       600
cip2      ip2       vss       10f
cin2      in2       vss       10f
rthp2     mid       thp2      600
rthn2     mid       thn2      600
xcb2      cks vss vss vdd vdd ck2 sky130_fd_sc_hd__clkbuf_4
vt2_p0    a2_p0     0         0
xd2_p0    a2_p0 vss vss vdd vdd x2_p0 sky130_fd_sc_hd__inv_1
rr2_p0    x2_p0     tp2_0     300
cr2_p0    tp2_0     vss       20f
vt2_p1    a2_p1     0         0
xd2_p1    a2_p1 vss vss vdd vdd x2_p1 sky130_fd_sc_hd__inv_1
rr2_p1    x2_p1     tp2_1     300
cr2_p1    tp2_1     vss       20f
vt2_p2    a2_p2     0         0
xd2_p2    a2_p2 vss vss vdd vdd x2_p2 sky130_fd_sc_hd__inv_1
rr2_p2    x2_p2     tp2_2     300
cr2_p2    tp2_2     vss       20f
vt2_p3    a2_p3     0         0
xd2_p3    a2_p3 vss vss vdd vdd x2_p3 sky130_fd_sc_hd__inv_1
rr2_p3    x2_p3     tp2_3     300
cr2_p3    tp2_3     vss       20f
vt2_p4    a2_p4     0         0
xd2_p4    a2_p4 vss vss vdd vdd x2_p4 sky130_fd_sc_hd__inv_1
rr2_p4    x2_p4     tp2_4     300
cr2_p4    tp2_4     vss       20f
vt2_p5    a2_p5     0         0
xd2_p5    a2_p5 vss vss vdd vdd x2_p5 sky130_fd_sc_hd__inv_1
rr2_p5    x2_p5     tp2_5     300
cr2_p5    tp2_5     vss       20f
vt2_p6    a2_p6     0         0
xd2_p6    a2_p6 vss vss vdd vdd x2_p6 sky130_fd_sc_hd__inv_1
rr2_p6    x2_p6     tp2_6     300
cr2_p6    tp2_6     vss       20f
vt2_n0    a2_n0     0         0
xd2_n0    a2_n0 vss vss vdd vdd x2_n0 sky130_fd_sc_hd__inv_1
rr2_n0    x2_n0     tn2_0     300
cr2_n0    tn2_0     vss       20f
vt2_n1    a2_n1     0         0
xd2_n1    a2_n1 vss vss vdd vdd x2_n1 sky130_fd_sc_hd__inv_1
rr2_n1    x2_n1     tn2_1     300
cr2_n1    tn2_1     vss       20f
vt2_n2    a2_n2     0         0
xd2_n2    a2_n2 vss vss vdd vdd x2_n2 sky130_fd_sc_hd__inv_1
rr2_n2    x2_n2     tn2_2     300
cr2_n2    tn2_2     vss       20f
vt2_n3    a2_n3     0         0
xd2_n3    a2_n3 vss vss vdd vdd x2_n3 sky130_fd_sc_hd__inv_1
rr2_n3    x2_n3     tn2_3     300
cr2_n3    tn2_3     vss       20f
vt2_n4    a2_n4     0         0
xd2_n4    a2_n4 vss vss vdd vdd x2_n4 sky130_fd_sc_hd__inv_1
rr2_n4    x2_n4     tn2_4     300
cr2_n4    tn2_4     vss       20f
vt2_n5    a2_n5     0         0
xd2_n5    a2_n5 vss vss vdd vdd x2_n5 sky130_fd_sc_hd__inv_1
rr2_n5    x2_n5     tn2_5     300
cr2_n5    tn2_5     vss       20f
vt2_n6    a2_n6     0         0
xd2_n6    a2_n6 vss vss vdd vdd x2_n6 sky130_fd_sc_hd__inv_1
rr2_n6    x2_n6     tn2_6     300
cr2_n6    tn2_6     vss       20f

xs2       ip2 in2 thp2 thn2 ck2
+         tp2_0 tp2_1 tp2_2 tp2_3 tp2_4 tp2_5 tp2_6
+         tn2_0 tn2_1 tn2_2 tn2_3 tn2_4 tn2_5 tn2_6
+         q2 qb2 vdd vss strongarm
xld2      q2 vss vss vdd vdd qo2 sky130_fd_sc_hd__inv_1
cw2       q2        vss       15f

* ----------------------------------------------------------------------------
* Slicer 3
* ----------------------------------------------------------------------------
vp3       sp3       0         {vdd-0.6}
vn3       sn3       0         {vdd-0.6}
vos3      sp3x      sp3       {vos_e1*(1-MC_MM_SWITCH)}
rp3       sp3x      ip3       600
rn3       sn3       in3       600
cip3      ip3       vss       10f
cin3      in3       vss       10f
rthp3     mid       thp3      600
rthn3     mid       thn3      600
xcb3      cks vss vss vdd vdd ck3 sky130_fd_sc_hd__clkbuf_4
vt3_p0    a3_p0     0         0
xd3_p0    a3_p0 vss vss vdd vdd x3_p0 sky130_fd_sc_hd__inv_1
rr3_p0    x3_p0     tp3_0     300
cr3_p0    tp3_0     vss       20f
vt3_p1    a3_p1     0         0
xd3_p1    a3_p1 vss vss vdd vdd x3_p1 sky130_fd_sc_hd__inv_1
rr3_p1    x3_p1     tp3_1     300
cr3_p1    tp3_1     vss       20f
vt3_p2    a3_p2     0         0
xd3_p2    a3_p2 vss vss vdd vdd x3_p2 sky130_fd_sc_hd__inv_1
rr3_p2    x3_p2     tp3_2     300
cr3_p2    tp3_2     vss       20f
vt3_p3    a3_p3     0         0
xd3_p3    a3_p3 vss vss vdd vdd x3_p3 sky130_fd_sc_hd__inv_1
rr3_p3    x3_p3     tp3_3     300
cr3_p3    tp3_3     vss       20f
vt3_p4    a3_p4     0         0
xd3_p4    a3_p4 vss vss vdd vdd x3_p4 sky130_fd_sc_hd__inv_1
rr3_p4    x3_p4     tp3_4     300
cr3_p4    tp3_4     vss       20f
vt3_p5    a3_p5     0         0
xd3_p5    a3_p5 vss vss vdd vdd x3_p5 sky130_fd_sc_hd__inv_1
rr3_p5    x3_p5     tp3_5     300
cr3_p5    tp3_5     vss       20f
vt3_p6    a3_p6     0         0
xd3_p6    a3_p6 vss vss vdd vdd x3_p6 sky130_fd_sc_hd__inv_1
rr3_p6    x3_p6     tp3_6     300
cr3_p6    tp3_6     vss       20f
vt3_n0    a3_n0     0         0
xd3_n0    a3_n0 vss vss vdd vdd x3_n0 sky130_fd_sc_hd__inv_1
rr3_n0    x3_n0     tn3_0     300
cr3_n0    tn3_0     vss       20f
vt3_n1    a3_n1     0         0
xd3_n1    a3_n1 vss vss vdd vdd x3_n1 sky130_fd_sc_hd__inv_1
rr3_n1    x3_n1     tn3_1     300
cr3_n1    tn3_1     vss       20f
vt3_n2    a3_n2     0         0
xd3_n2    a3_n2 vss vss vdd vdd x3_n2 sky130_fd_sc_hd__inv_1
rr3_n2    x3_n2     tn3_2     300
cr3_n2    tn3_2     vss       20f
vt3_n3    a3_n3     0         0
xd3_n3    a3_n3 vss vss vdd vdd x3_n3 sky130_fd_sc_hd__inv_1
rr3_n3    x3_n3     tn3_3     300
cr3_n3    tn3_3     vss       20f
vt3_n4    a3_n4     0         0
xd3_n4    a3_n4 vss vss vdd vdd x3_n4 sky130_fd_sc_hd__inv_1
rr3_n4    x3_n4     tn3_4     300
cr3_n4    tn3_4     vss       20f
vt3_n5    a3_n5     0         0
xd3_n5    a3_n5 vss vss vdd vdd x3_n5 sky130_fd_sc_hd__inv_1
rr3_n5    x3_n5     tn3_5     300
cr3_n5    tn3_5     vss       20f
vt3_n6    a3_n6     0         0
xd3_n6    a3_n6 vss vss vdd vdd x3_n6 sky130_fd_sc_hd__inv_1
rr3_n6    x3_n6     tn3_6     300
cr3_n6    tn3_6     vss       20f

xs3       ip3 in3 thp3 thn3 ck3
+         tp3_0 tp3_1 tp3_2 tp3_3 tp3_4 tp3_5 tp3_6
+         tn3_0 tn3_1 tn3_2 tn3_3 tn3_4 tn3_5 tn3_6
+         q3 qb3 vdd vss strongarm
xld3      q3 vss vss vdd vdd qo3 sky130_fd_sc_hd__inv_1
cw3       q3        vss       15f

* ----------------------------------------------------------------------------
* Slicer 4
* ----------------------------------------------------------------------------
vp4       sp4       0         {vdd-0.6}
vn4       sn4       0         {vdd-0.6}
vos4      sp4x      sp4       {vos_s*(1-MC_MM_SWITCH)}
rp4       sp4x      ip4       600
rn4       sn4       in4       600
cip4      ip4       vss       10f
cin4      in4       vss       10f
rthp4     mid       thp4      600
rthn4     mid       thn4      600
xcb4      cks vss vss vdd vdd ck4 sky130_fd_sc_hd__clkbuf_4
vt4_p0    a4_p0     0         0
xd4_p0    a4_p0 vss vss vdd vdd x4_p0 sky130_fd_sc_hd__inv_1
rr4_p0    x4_p0     tp4_0     300
cr4_p0    tp4_0     vss       20f
vk4_p0    k4_p0     0         {vdd}
rk4_p0    k4_p0     tp4_0     1g
vt4_p1    a4_p1     0         0
xd4_p1    a4_p1 vss vss vdd vdd x4_p1 sky130_fd_sc_hd__inv_1
rr4_p1    x4_p1     tp4_1     300
cr4_p1    tp4_1     vss       20f
vk4_p1    k4_p1     0         {vdd}
rk4_p1    k4_p1     tp4_1     1g
vt4_p2    a4_p2     0         0
xd4_p2    a4_p2 vss vss vdd vdd x4_p2 sky130_fd_sc_hd__inv_1
rr4_p2    x4_p2     tp4_2     300
cr4_p2    tp4_2     vss       20f
vk4_p2    k4_p2     0         {vdd}
rk4_p2    k4_p2     tp4_2     1g
vt4_p3    a4_p3     0         0
xd4_p3    a4_p3 vss vss vdd vdd x4_p3 sky130_fd_sc_hd__inv_1
rr4_p3    x4_p3     tp4_3     300
cr4_p3    tp4_3     vss       20f
vk4_p3    k4_p3     0         {vdd}
rk4_p3    k4_p3     tp4_3     1g
vt4_p4    a4_p4     0         0
xd4_p4    a4_p4 vss vss vdd vdd x4_p4 sky130_fd_sc_hd__inv_1
rr4_p4    x4_p4     tp4_4     300
cr4_p4    tp4_4     vss       20f
vk4_p4    k4_p4     0         {vdd}
rk4_p4    k4_p4     tp4_4     1g
vt4_p5    a4_p5     0         0
xd4_p5    a4_p5 vss vss vdd vdd x4_p5 sky130_fd_sc_hd__inv_1
rr4_p5    x4_p5     tp4_5     300
cr4_p5    tp4_5     vss       20f
vk4_p5    k4_p5     0         {vdd}
rk4_p5    k4_p5     tp4_5     1g
vt4_p6    a4_p6     0         0
xd4_p6    a4_p6 vss vss vdd vdd x4_p6 sky130_fd_sc_hd__inv_1
rr4_p6    x4_p6     tp4_6     300
cr4_p6    tp4_6     vss       20f
vk4_p6    k4_p6     0         {vdd}
rk4_p6    k4_p6     tp4_6     1g
vt4_n0    a4_n0     0         0
xd4_n0    a4_n0 vss vss vdd vdd x4_n0 sky130_fd_sc_hd__inv_1
rr4_n0    x4_n0     tn4_0     300
cr4_n0    tn4_0     vss       20f
vk4_n0    k4_n0     0         {vdd}
rk4_n0    k4_n0     tn4_0     1g
vt4_n1    a4_n1     0         0
xd4_n1    a4_n1 vss vss vdd vdd x4_n1 sky130_fd_sc_hd__inv_1
rr4_n1    x4_n1     tn4_1     300
cr4_n1    tn4_1     vss       20f
vk4_n1    k4_n1     0         {vdd}
rk4_n1    k4_n1     tn4_1     1g
vt4_n2    a4_n2     0         0
xd4_n2    a4_n2 vss vss vdd vdd x4_n2 sky130_fd_sc_hd__inv_1
rr4_n2    x4_n2     tn4_2     300
cr4_n2    tn4_2     vss       20f
vk4_n2    k4_n2     0         {vdd}
rk4_n2    k4_n2     tn4_2     1g
vt4_n3    a4_n3     0         0
xd4_n3    a4_n3 vss vss vdd vdd x4_n3 sky130_fd_sc_hd__inv_1
rr4_n3    x4_n3     tn4_3     300
cr4_n3    tn4_3     vss       20f
vk4_n3    k4_n3     0         {vdd}
rk4_n3    k4_n3     tn4_3     1g
vt4_n4    a4_n4     0         0
xd4_n4    a4_n4 vss vss vdd vdd x4_n4 sky130_fd_sc_hd__inv_1
rr4_n4    x4_n4     tn4_4     300
cr4_n4    tn4_4     vss       20f
vk4_n4    k4_n4     0         {vdd}
rk4_n4    k4_n4     tn4_4     1g
vt4_n5    a4_n5     0         0
xd4_n5    a4_n5 vss vss vdd vdd x4_n5 sky130_fd_sc_hd__inv_1
rr4_n5    x4_n5     tn4_5     300
cr4_n5    tn4_5     vss       20f
vk4_n5    k4_n5     0         {vdd}
rk4_n5    k4_n5     tn4_5     1g
vt4_n6    a4_n6     0         0
xd4_n6    a4_n6 vss vss vdd vdd x4_n6 sky130_fd_sc_hd__inv_1
rr4_n6    x4_n6     tn4_6     300
cr4_n6    tn4_6     vss       20f
vk4_n6    k4_n6     0         {vdd}
rk4_n6    k4_n6     tn4_6     1g

xs4       ip4 in4 thp4 thn4 ck4
+         tp4_0 tp4_1 tp4_2 tp4_3 tp4_4 tp4_5 tp4_6
+         tn4_0 tn4_1 tn4_2 tn4_3 tn4_4 tn4_5 tn4_6
+         q4 qb4 vdd vss strongarm
xld4      q4 vss vss vdd vdd qo4 sky130_fd_sc_hd__inv_1
cw4       q4        vss       15f

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
* Every decision is read as ro_n above ro_p late in the evaluation, because
* near the threshold at ss the NAND latch may not have flipped yet. All
* decisions come from one transient. It pauses late in every evaluation, and
* the next clock's codes and inputs are set while it waits.
*
* A threshold is read as a ones count over a ramp of fixed input levels, one
* clock a level, so the decisions before every reading are the same whatever
* the slicer decided. A bisection over the input only places the ramp.
.control
set num_threads=1
save v(sl_p) v(sl_n) v(vdd) v(sample)
+ v(xs0.ro_p) v(xs0.ro_n) v(xs1.ro_p) v(xs1.ro_n) v(xs2.ro_p) v(xs2.ro_n)
+ v(xs3.ro_p) v(xs3.ro_n) v(xs4.ro_p) v(xs4.ro_n)

* ----------------------------------------------------------------------------
* Codes mode
* ----------------------------------------------------------------------------
* The lane bench sets every code in its own variable. A list in one variable
* would be read by let as a difference.
let given = 0
if $?slicer_code_d0
  let given = given + 1
end
if $?slicer_code_d1
  let given = given + 1
end
if $?slicer_code_e0
  let given = given + 1
end
if $?slicer_code_e1
  let given = given + 1
end
if $?slicer_code_s
  let given = given + 1
end
let codes_mode = 0
if given gt 0
  if given lt 5
    echo "error: slicer codes mode needs slicer_code_d0, slicer_code_d1, slicer_code_e0, slicer_code_e1 and slicer_code_s, and $&given of 5 are set"
    quit 1
  end
  let requested = vector(5)*0 + 0.5
  let requested[0] = $slicer_code_d0
  let requested[1] = $slicer_code_d1
  let requested[2] = $slicer_code_e0
  let requested[3] = $slicer_code_e1
  let requested[4] = $slicer_code_s
  let bad = ((requested ne floor(requested)) + (abs(requested) gt 63)) gt 0
  if vecmax(bad) gt 0
    echo error: slicer codes must be integers from -63 to 63, read as $&requested, where 0.5 stands for a value that is not a number
    quit 1
  end
  let codes_mode = 1
end

* ----------------------------------------------------------------------------
* Operating point and mode
* ----------------------------------------------------------------------------
op
let supply = v(vdd)
let flag = v(sample)
let front = (v(sl_p) + v(sl_n))/2
set supply_text = "$&supply"
set flag_text = "$&flag"
set common_text = "$&front"
echo "common_mode_v = $&front"

* mode 0 sweeps every code, 1 searches each slicer's code, 2 reads the
* thresholds at given codes
let mode = 0
let step_run = 0
if flag gt 0.5
  let mode = 1
end
* The lane and model benches set slicer_search_only. They need the trim
* codes and the mean trim step of slicer 0, which the samples skip.
if $?slicer_search_only
  let mode = 1
  let step_run = 1
end
if codes_mode eq 1
  let mode = 2
end
set mode_text = "$&mode"
set step_text = "$&step_run"
set run_plot = $curplot
setplot const
destroy $run_plot
let mode = $mode_text
let step_run = $step_text
if mode eq 2
  let requested = vector(5)
  let requested[0] = $slicer_code_d0
  let requested[1] = $slicer_code_d1
  let requested[2] = $slicer_code_e0
  let requested[3] = $slicer_code_e1
  let requested[4] = $slicer_code_s
end

* fixed offsets, zero in the mismatch samples
let offsets = vector(5)
let offsets[0] = @vos0[dc]
let offsets[1] = @vos1[dc]
let offsets[2] = @vos2[dc]
let offsets[3] = @vos3[dc]
let offsets[4] = @vos4[dc]

* inputs and threshold at the common mode
alter vmid dc = $common_text
alter vp0 dc = $common_text
alter vn0 dc = $common_text
alter vp1 dc = $common_text
alter vn1 dc = $common_text
alter vp2 dc = $common_text
alter vn2 dc = $common_text
alter vp3 dc = $common_text
alter vn3 dc = $common_text
alter vp4 dc = $common_text
alter vn4 dc = $common_text

* The sweep drives slicer 4 through 1 kohm, to compare its trim with that
* of the slicers on inverter drive.
if mode eq 0
  alter rr4_p0 resistance = 1e9
  alter rr4_p1 resistance = 1e9
  alter rr4_p2 resistance = 1e9
  alter rr4_p3 resistance = 1e9
  alter rr4_p4 resistance = 1e9
  alter rr4_p5 resistance = 1e9
  alter rr4_p6 resistance = 1e9
  alter rr4_n0 resistance = 1e9
  alter rr4_n1 resistance = 1e9
  alter rr4_n2 resistance = 1e9
  alter rr4_n3 resistance = 1e9
  alter rr4_n4 resistance = 1e9
  alter rr4_n5 resistance = 1e9
  alter rr4_n6 resistance = 1e9
  alter rk4_p0 resistance = 1000
  alter rk4_p1 resistance = 1000
  alter rk4_p2 resistance = 1000
  alter rk4_p3 resistance = 1000
  alter rk4_p4 resistance = 1000
  alter rk4_p5 resistance = 1000
  alter rk4_p6 resistance = 1000
  alter rk4_n0 resistance = 1000
  alter rk4_n1 resistance = 1000
  alter rk4_n2 resistance = 1000
  alter rk4_n3 resistance = 1000
  alter rk4_n4 resistance = 1000
  alter rk4_n5 resistance = 1000
  alter rk4_n6 resistance = 1000
end

* first clock, all codes zero
let first_stop = 0.7e-9
stop when time > $&first_stop
tran 10p 4u 0 25p

* ----------------------------------------------------------------------------
* State
* ----------------------------------------------------------------------------
let vdd_run = $supply_text
let common = $common_text
let period = 1.25e-9
* A line with its 0.2 pF behind a flop-strength driver takes about 2.5 ns
* to rise at ss, so a code change is followed by two clocks before any
* counted level, and the ramp's own low levels add to them.
let settle_clocks = 2
* mean trim step, to centre the code search on the untrimmed threshold
let step_guess = 0.8e-3
let weight = vector(4)
let weight[0] = 1
let weight[1] = 2
let weight[2] = 4
let weight[3] = 8
let zero = vector(5)*0
let code = zero
let applied = zero
let decision = zero
let ones = zero
let flip = zero
let pinned = zero
let clock = 1
let repeats = 0
let edge_hits = 0

* ramp: levels, spacing, first level, direction and extra settling
* A ramp of one level is a single probe, which the bisections use.
let ramp_levels = 1
let ramp_spacing = 1e-4
let ramp_base = zero
let ramp_down = 0
let ramp_settle = 0
let ramp_centre = zero
let widen = 6
let attempt = 0
let kept = zero
let held_mask = zero
let probe = 1
let hysteresis_edges = 0

* bisection window
* The searches of modes 1 and 2 bisect a narrow window first, and the wide
* one only when a threshold ends at the narrow window's edge. Each narrow
* window puts its bracket on the grid of its wide window.
let low = zero - 0.128
let high = zero + 0.128
let count = 9
let window_low = low
let window_high = high
let wide_low = low
let wide_high = high
let wide_count = 9
let wide = 1
let edge_mask = zero + 1

let untrimmed = zero
let residual = zero
let chosen = zero
let hysteresis = zero
let flip_up = zero
let flip_down = zero

if mode eq 1
  let phase = 10
  let low = zero - 0.032
  let high = zero + 0.032
  let count = 7
  let window_low = low
  let window_high = high
  let wide = 0
  let code_low = zero - 64
  let code_high = zero + 64
  let residual_low = zero
  let residual_high = zero
  let first_low = zero
  let offset_up = 0
  let offset_down = 0
end
if mode eq 0
  * Slicers 0 to 3 walk four chains of 33 codes on buffer drive, and
  * slicer 4 walks codes -16 to 16 on 1 kohm drive. Each code is read on a
  * ramp about the last threshold plus the last step.
  let edge_mask = zero
  let start = vector(5)
  let start[0] = -63
  let start[1] = -30
  let start[2] = 3
  let start[3] = 36
  let start[4] = -16
  let code = start
  let link = 0
  let count = 9
  let phase = 50
  let last = zero
  let last_step = zero
  let buffer_offsets = vector(127)*0
  let drive_offsets = vector(127)*0
end
if mode eq 2
  let code = requested
  let phase = 68
  let ramp_settle = 2
  let low = zero - 0.032
  let high = zero + 0.032
  let count = 7
  let window_low = low
  let window_high = high
  let wide = 0
end

* every ramp, for a look at its counts
echo "# phase attempt spacing codes(5) first_levels(5) ones(5)" > ramps.txt
while phase lt 99

  * --------------------------------------------------------------------------
  * Codes, then one probe or one ramp
  * --------------------------------------------------------------------------
  let changed = 0
  let i = 0
  while i lt 5
    if code[i] ne applied[i]
      let magnitude = abs(code[i])
      let positive = code[i] gt 0
      let j = 0
      while j lt 7
        if j lt 4
          let on = floor(magnitude/weight[j]) - 2*floor(magnitude/(2*weight[j]))
        else
          let on = floor(magnitude/16) ge (j - 3)
        end
        alter vt{$&i}_p{$&j} dc = vdd_run*positive*on
        alter vt{$&i}_n{$&j} dc = vdd_run*(1 - positive)*on
        if i eq 4
          alter vk{$&i}_p{$&j} dc = vdd_run*(1 - positive*on)
          alter vk{$&i}_n{$&j} dc = vdd_run*(1 - (1 - positive)*on)
        end
        let j = j + 1
      end
      let applied[i] = code[i]
      let changed = 1
    end
    let i = i + 1
  end

  if probe eq 1
    let ramp_levels = 1
    let ramp_base = (low + high)/2
    let ramp_spacing = 1e-4
  else
    let ramp_base = ramp_spacing*floor(ramp_centre/ramp_spacing + 0.5) - ramp_spacing*floor(ramp_levels/2)
  end
  * A ramp starts after at least one clock 10 mV beyond its first level, so
  * the decision before its first level is the same whatever came before.
  let position = 0 - ramp_settle - changed*settle_clocks
  if probe eq 0
    if position gt -1
      let position = -1
    end
  end
  let ones = zero
  while position lt ramp_levels
    let level = (position gt 0)*position
    if ramp_down eq 1
      let level = ramp_levels - 1 - level
    end
    let dv = ramp_base + level*ramp_spacing
    if probe eq 0
      if position lt 0
        let dv = ramp_base - 10e-3 + ramp_down*((ramp_levels - 1)*ramp_spacing + 20e-3)
      end
    end
    let i = 0
    while i lt 5
      alter vp{$&i} dc = common + dv[i]/2
      alter vn{$&i} dc = common - dv[i]/2
      let i = i + 1
    end
    delete all
    let stop_time = first_stop + clock*period
    stop when time > $&stop_time
    resume
    let clock = clock + 1
    let last_point = length(time) - 1
    let i = 0
    while i lt 5
      let decision[i] = v(xs{$&i}.ro_n)[last_point] gt v(xs{$&i}.ro_p)[last_point]
      let i = i + 1
    end
    if position ge 0
      let ones = ones + decision
    end
    let position = position + 1
  end
  let ramp_settle = 0
  if probe eq 0
    echo $&phase $&attempt $&ramp_spacing $&applied $&ramp_base $&ones >> ramps.txt
  end
  let flip = ramp_base + (ramp_levels - 0.5)*ramp_spacing - ones*ramp_spacing
  let pinned = ((ones eq 0) + (ones eq ramp_levels)) gt 0
  let next = phase

  * --------------------------------------------------------------------------
  * Bisection step
  * --------------------------------------------------------------------------
  * In an input bisection q = 1 means the input lies above the threshold. In
  * the code search at zero input q = 1 means a negative offset, so the code
  * moves up.
  if probe eq 1
    let count = count - 1
    if phase eq 20
      let code_low = decision*code + (1 - decision)*code_low
      let code_high = decision*code_high + (1 - decision)*code
      let code = floor((code_low + code_high)/2)
    else
      let middle = (low + high)/2
      let high = decision*middle + (1 - decision)*high
      let low = decision*low + (1 - decision)*middle
    end
  end

  * --------------------------------------------------------------------------
  * Bisection that ended at its window's edge
  * --------------------------------------------------------------------------
  * A narrow window whose bracket ends at an edge is bisected again over
  * the wide window. An edge of the wide window is counted.
  if probe eq 1
    if phase ne 20
      if count eq 0
        let edge = edge_mask*(((low lt window_low + 1e-7) + (high gt window_high - 1e-7)) gt 0)
        if vecmax(edge) gt 0
          if wide eq 0
            let low = wide_low
            let high = wide_high
            let window_low = low
            let window_high = high
            let count = wide_count
            let wide = 1
            let repeats = repeats + 1
          else
            let edge_hits = edge_hits + 5*mean(edge)
          end
        end
      end
    end
  end

  * --------------------------------------------------------------------------
  * Ramp that ended at its edge
  * --------------------------------------------------------------------------
  * The slicers whose count was all zeros or all ones are read again on a
  * ramp six times coarser about the same centre, then on the first ramp
  * about what that gave. A reading still at an edge is counted and kept.
  let ramp_done = 0
  if probe eq 0
    let ramp_done = 1
    if attempt eq 0
      if vecmax(pinned) gt 0
        let kept = flip
        let held_mask = pinned
        let ramp_spacing = ramp_spacing*widen
        let attempt = 1
        let ramp_done = 0
        let repeats = repeats + 1
      end
    else
      if attempt eq 1
        let ramp_centre = held_mask*flip + (1 - held_mask)*ramp_centre
        let ramp_spacing = ramp_spacing/widen
        let attempt = 2
        let ramp_done = 0
      else
        let flip = held_mask*flip + (1 - held_mask)*kept
        let edge_hits = edge_hits + 5*mean(held_mask*pinned)
        let attempt = 0
      end
    end
  end

  * --------------------------------------------------------------------------
  * Search mode
  * --------------------------------------------------------------------------
  * coarse place of the untrimmed threshold, then for the lane its ramp
  if phase eq 10
    if count eq 0
      let untrimmed = (low + high)/2
      let next = 20
      if step_run eq 1
        let probe = 0
        let ramp_levels = 10
        let ramp_spacing = 0.1e-3
        let ramp_centre = untrimmed
        let next = 11
      else
        let code_low = floor(0.5 - untrimmed/step_guess) - 8
        let code_low = (code_low lt -64)*(-64) + (code_low ge -64)*code_low
        let code_low = (code_low gt 48)*48 + (code_low le 48)*code_low
        let code_high = code_low + 16
        let search_low = code_low
        let search_high = code_high
        let code = floor((code_low + code_high)/2)
        let low = zero
        let high = zero
        let count = 4
        let ramp_settle = 2
      end
    end
  end
  if phase eq 11
    if ramp_done eq 1
      let untrimmed = flip
      let probe = 1
      let code_low = floor(0.5 - untrimmed/step_guess) - 8
      let code_low = (code_low lt -64)*(-64) + (code_low ge -64)*code_low
      let code_low = (code_low gt 48)*48 + (code_low le 48)*code_low
      let code_high = code_low + 16
      let search_low = code_low
      let search_high = code_high
      let code = floor((code_low + code_high)/2)
      let low = zero
      let high = zero
      let count = 4
      let ramp_settle = 2
      let next = 20
    end
  end

  * code search at zero input, then a ramp at each code of the crossing
  * The search first bisects 16 codes about the code that the untrimmed
  * threshold and a mean step predict, and all 128 when it ends on an edge
  * of those 16 that it never probed. Its first probe jumps from code 0 to
  * a code near the crossing, so it waits two more clocks. The threshold
  * lies below zero at code_low and above it at code_high, and each ramp
  * reaches one level past zero for a threshold that the search met within
  * a level of zero. The code still applied is read first, to save its
  * settling.
  let unproven = zero
  if phase eq 20
    if count eq 0
      let unproven = ((code_low eq search_low)*(search_low gt -64) + (code_high eq search_high)*(search_high lt 64)) gt 0
    end
  end
  if vecmax(unproven) gt 0
    let code_low = zero - 64
    let code_high = zero + 64
    let search_low = code_low
    let search_high = code_high
    let code = zero
    let count = 7
    let repeats = repeats + 1
  end
  if phase eq 20
    if count eq 0
      let code_low = (code_low lt -63)*(-63) + (code_low ge -63)*code_low
      let code_high = (code_high gt 63)*63 + (code_high le 63)*code_high
      let first_low = applied eq code_low
      let code = first_low*code_low + (1 - first_low)*code_high
      let probe = 0
      let ramp_levels = 6
      let ramp_spacing = 0.4e-3
      let ramp_centre = (1 - first_low)*0.8e-3 - first_low*0.4e-3
      let next = 30
    end
  end
  if phase eq 30
    if ramp_done eq 1
      let residual_low = first_low*flip
      let residual_high = (1 - first_low)*flip
      let code = first_low*code_high + (1 - first_low)*code_low
      let ramp_centre = first_low*0.8e-3 - (1 - first_low)*0.4e-3
      let ramp_settle = 2
      let next = 31
    end
  end
  if phase eq 31
    if ramp_done eq 1
      let residual_low = first_low*residual_low + (1 - first_low)*flip
      let residual_high = first_low*flip + (1 - first_low)*residual_high
      let next = 99
      if step_run eq 1
        let probe = 1
        let code = applied
        let code[0] = 63
        let low = untrimmed + 0.06 - 0.024
        let high = untrimmed + 0.06 + 0.024
        let count = 8
        let window_low = low
        let window_high = high
        let wide_low = untrimmed + 0.06 - 0.096
        let wide_high = untrimmed + 0.06 + 0.096
        let wide_count = 10
        let wide = 0
        let edge_mask = zero
        let edge_mask[0] = 1
        let next = 40
      end
    end
  end

  * trim range of slicer 0, codes 63 and -63, for the mean step
  if phase eq 40
    if count eq 0
      let offset_up = (low[0] + high[0])/2
      let code = applied
      let code[0] = -63
      let low = untrimmed - 0.06 - 0.024
      let high = untrimmed - 0.06 + 0.024
      let count = 8
      let window_low = low
      let window_high = high
      let wide_low = untrimmed - 0.06 - 0.096
      let wide_high = untrimmed - 0.06 + 0.096
      let wide_count = 10
      let wide = 0
      let next = 41
    end
  end
  if phase eq 41
    if count eq 0
      let offset_down = (low[0] + high[0])/2
      let next = 99
    end
  end

  * --------------------------------------------------------------------------
  * Sweep mode
  * --------------------------------------------------------------------------
  * first link placed by bisection, then every link read on a ramp
  if phase eq 50
    if count eq 0
      let probe = 0
      let ramp_levels = 12
      let ramp_spacing = 0.2e-3
      let ramp_centre = (low + high)/2
      let next = 51
    end
  end
  if phase eq 51
    if ramp_done eq 1
      let i = 0
      while i lt 5
        let index = code[i] + 63
        if i lt 4
          let buffer_offsets[$&index] = flip[i] + offsets[i]
        else
          let drive_offsets[$&index] = flip[i] + offsets[i]
        end
        let i = i + 1
      end
      let last_step = (link gt 0)*(flip - last) + (link eq 0)*step_guess
      let last = flip
      let link = link + 1
      let previous = code
      let code = start + link
      let code = (code gt 63)*63 + (code le 63)*code
      let ramp_centre = last + (code ne previous)*last_step
      if link eq 33
        * hysteresis at code 0, about each slicer's threshold there
        let code = zero
        let centre_0 = buffer_offsets[63]
        let centre_4 = drive_offsets[63]
        let ramp_centre = zero + centre_0 - offsets
        let ramp_centre[4] = centre_4 - offsets[4]
        let ramp_levels = 15
        let ramp_spacing = 0.1e-3
        let ramp_settle = 2
        let ramp_down = 0
        let hysteresis_edges = edge_hits
        let next = 60
      end
    end
  end
  if phase eq 60
    if ramp_done eq 1
      let flip_up = flip
      let ramp_down = 1
      let next = 61
    end
  end
  if phase eq 61
    if ramp_done eq 1
      * a flip beyond the ramp's edge fails the row
      let flip_down = flip
      let hysteresis = abs(flip_up - flip_down)
      if edge_hits gt hysteresis_edges
        let hysteresis = hysteresis + 8.1e-3
      end
      let untrimmed = (flip_up + flip_down)/2
      let ramp_down = 0
      let next = 99
    end
  end

  * --------------------------------------------------------------------------
  * Codes mode
  * --------------------------------------------------------------------------
  * bisection placing the ramp
  if phase eq 68
    if count eq 0
      let probe = 0
      let ramp_levels = 10
      let ramp_spacing = 0.1e-3
      let ramp_centre = (low + high)/2
      let next = 70
    end
  end
  if phase eq 70
    if ramp_done eq 1
      let residual = flip
      let next = 99
    end
  end
  let phase = next
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
echo "search clocks: $&clock, ramps read again: $&repeats"
echo "ramp_edge_hits = $&edge_hits"

if mode eq 2
  let residual_max_mv = 1000*vecmax(abs(residual))
  let r0 = 1000*residual[0]
  let r1 = 1000*residual[1]
  let r2 = 1000*residual[2]
  let r3 = 1000*residual[3]
  let r4 = 1000*residual[4]
  echo "residual_d0_mv = $&r0"
  echo "residual_d1_mv = $&r1"
  echo "residual_e0_mv = $&r2"
  echo "residual_e1_mv = $&r3"
  echo "residual_s_mv = $&r4"
  echo "residual_max_mv = $&residual_max_mv"
  echo "# index code residual_mv" > residual_codes.txt
  let i = 0
  while i lt 5
    let code_value = requested[i]
    let residual_mv = 1000*residual[i]
    echo "$&i $&code_value $&residual_mv" >> residual_codes.txt
    let i = i + 1
  end
else

if mode eq 1
  let take_low = abs(residual_low) le abs(residual_high)
  let chosen = take_low*code_low + (1 - take_low)*code_high
  let residual = take_low*residual_low + (1 - take_low)*residual_high
else

  * steps, range and drive of the nominal slicer
  let step_max = 0
  let index = 0
  while index lt 126
    let step = abs(buffer_offsets[index + 1] - buffer_offsets[index])
    let step_max = (step gt step_max)*step + (step le step_max)*step_max
    let index = index + 1
  end
  let centre = buffer_offsets[63]
  let range_up = buffer_offsets[126] - centre
  let range_down = centre - buffer_offsets[0]
  let trim_range_mv = 1000*((range_up lt range_down)*range_up + (range_up ge range_down)*range_down)
  let trim_step_mv = 1000*step_max
  let drive_step_max = 0
  let drive_offset_max = 0
  let index = 47
  while index lt 80
    let difference = abs(drive_offsets[index] - buffer_offsets[index])
    let drive_offset_max = (difference gt drive_offset_max)*difference + (difference le drive_offset_max)*drive_offset_max
    if index lt 79
      let difference = abs((drive_offsets[index + 1] - drive_offsets[index]) - (buffer_offsets[index + 1] - buffer_offsets[index]))
      let drive_step_max = (difference gt drive_step_max)*difference + (difference le drive_step_max)*drive_step_max
    end
    let index = index + 1
  end
  let drive_zero_mv = 1000*abs(drive_offsets[63] - centre)
  let drive_offset_mv = 1000*drive_offset_max
  let drive_step_mv = 1000*drive_step_max
  let hysteresis_mv = 1000*vecmax(hysteresis)
  echo "trim_range_mv = $&trim_range_mv"
  echo "trim_step_mv = $&trim_step_mv"
  echo "drive_zero_mv = $&drive_zero_mv"
  echo "drive_offset_mv = $&drive_offset_mv"
  echo "drive_step_mv = $&drive_step_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
  echo "# code offset_mv offset_1k_mv" > trim_sweep.txt
  let index = 0
  while index lt 127
    let row_code = index - 63
    let row_offset = 1000*buffer_offsets[index]
    let row_drive = 1000*drive_offsets[index]
    echo "$&row_code $&row_offset $&row_drive" >> trim_sweep.txt
    let index = index + 1
  end
  echo "# index flip_up_mv flip_down_mv" > hysteresis.txt
  let i = 0
  while i lt 5
    let up_mv = 1000*flip_up[i]
    let down_mv = 1000*flip_down[i]
    echo "$&i $&up_mv $&down_mv" >> hysteresis.txt
    let i = i + 1
  end

  * Each slicer's code is the one whose swept threshold, less its own fixed
  * offset, lies nearest zero.
  let i = 0
  while i lt 5
    let best = 1
    let best_index = 63
    let index = 0
    while index lt 127
      let distance = abs(buffer_offsets[index] - offsets[i])
      if distance lt best
        let best = distance
        let best_index = index
      end
      let index = index + 1
    end
    let chosen[i] = best_index - 63
    let residual[i] = buffer_offsets[best_index] - offsets[i]
    let i = i + 1
  end
end

let residual_offset_mv = 1000*vecmax(abs(residual))
let untrimmed_offset_mv = 1000*vecmax(abs(untrimmed))
echo "residual_offset_mv = $&residual_offset_mv"
echo "untrimmed_offset_mv = $&untrimmed_offset_mv"
if step_run eq 1
  let trim_step_mean_mv = 1000*(offset_up - offset_down)/126
  echo "trim_step_mean_mv = $&trim_step_mean_mv"
end
echo "# index untrimmed_mv code residual_mv" > trim_codes.txt
let i = 0
while i lt 5
  let untrimmed_mv = 1000*untrimmed[i]
  let code_value = chosen[i]
  let residual_mv = 1000*residual[i]
  echo "$&i $&untrimmed_mv $&code_value $&residual_mv" >> trim_codes.txt
  let i = i + 1
end
end
.endc

.end
