* slicer: offset, trim search and trim steps of five strongarm slicers
* ============================================================================
* slicer.sp                   Slicer offset, trim search and trim steps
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
rp0       sp0       ip0       600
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
rp1       sp1       ip1       600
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
rp2       sp2       ip2       600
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
rp3       sp3       ip3       600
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
rp4       sp4       ip4       600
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
.control
set num_threads=1
save v(sl_p) v(sl_n) v(vdd) v(sample)
+ v(xs0.ro_p) v(xs0.ro_n) v(xs1.ro_p) v(xs1.ro_n) v(xs2.ro_p) v(xs2.ro_n)
+ v(xs3.ro_p) v(xs3.ro_n) v(xs4.ro_p) v(xs4.ro_n)

* common mode of the lane
op
let supply = v(vdd)
let flag = v(sample)
let front = (v(sl_p) + v(sl_n))/2
set supply_text = "$&supply"
set flag_text = "$&flag"
set common_text = "$&front"
echo "common_mode_v = $&front"
set search_only = 0
set step_run = 0
if flag gt 0.5
  set search_only = 1
end
* The lane and model benches set slicer_search_only. They need the trim
* codes and the mean trim step of slicer 0, which the samples skip.
if $?slicer_search_only
  set search_only = 1
  set step_run = 1
end
set run_plot = $curplot
setplot const
destroy $run_plot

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

* The step sweep drives slicer 4 through 1 kohm, to compare its trim with
* that of the slicers on inverter drive.
if $search_only eq 0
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
tran 10p 2u 0 25p

* ----------------------------------------------------------------------------
* Search state
* ----------------------------------------------------------------------------
let vdd_run = $supply_text
let common = $common_text
let period = 1.25e-9
* After a code change the sweep waits four clocks before it reads a
* decision, because a line with its 0.2 pF behind a flop-strength driver
* takes about 2.5 ns to rise at ss. The search waits two, which kept every
* code and residual of the four-clock search at tt, ss and ff. One clock
* after lines were only enabled moved a code at ss by five.
let settle_clocks = 4
if $search_only eq 1
  let settle_clocks = 2
end
let weight = vector(4)
let weight[0] = 1
let weight[1] = 2
let weight[2] = 4
let weight[3] = 8
let zero = vector(5)*0
let dv = zero
let code = zero
let applied = zero
let decision = zero
let low = zero
let high = zero
let untrimmed = zero
let residual = zero
let chosen = zero
let repeats = 0
let held_mask = zero
let settle = 0
let clock = 1
let window = 1.6e-3
let fresh = 1
let edge_low = zero
let edge_high = zero

if $search_only eq 1
  * untrimmed offset, trim code, then the residual at both codes of the crossing
  let low = zero - 0.128
  let high = zero + 0.128
  let count = 9
  let phase = 1
  let code_low = zero - 64
  let code_high = zero + 64
  let residual_low = zero
  let residual_high = zero
  let residual_first = zero
  let first_low = zero
  let after_search = 20
  if $step_run eq 1
    let after_search = 7
  end
  let offset_up = 0
  let offset_down = 0
else
  * offset at every code
  * Slicers 0 to 3 walk four chains of 33 codes on buffer drive, and slicer 4
  * walks codes -16 to 16 on 1 kohm drive. Each code is searched in a window
  * about the last offset plus the last step, and again wider where it pins.
  let start = vector(5)
  let start[0] = -63
  let start[1] = -30
  let start[2] = 3
  let start[3] = 36
  let start[4] = -16
  let code = start
  let link = 0
  let low = zero - 0.128
  let high = zero + 0.128
  let count = 12
  let phase = 11
  let last = zero
  let last_step = zero
  let prediction = zero
  let held = zero
  let buffer_offsets = vector(127)*0
  let drive_offsets = vector(127)*0
end

while phase lt 20

  * codes and inputs of the next clock
  if fresh gt 0
    let edge_low = low
    let edge_high = high
    let fresh = 0
  end
  let dv = (low + high)/2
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
    alter vp{$&i} dc = common + dv[i]/2
    alter vn{$&i} dc = common - dv[i]/2
    let i = i + 1
  end
  let settle = changed*settle_clocks

  * clocks
  let decided = 0
  while decided eq 0
    delete all
    let stop_time = first_stop + clock*period
    stop when time > $&stop_time
    resume
    let clock = clock + 1
    if settle gt 0
      let settle = settle - 1
    else
      let decided = 1
    end
  end
  let last_point = length(time) - 1
  let i = 0
  while i lt 5
    let decision[i] = v(xs{$&i}.ro_n)[last_point] gt v(xs{$&i}.ro_p)[last_point]
    let i = i + 1
  end
  let count = count - 1

  * code search step
  * q = 1 at zero input means a negative offset, so the code moves up.
  if phase eq 2
    let code_low = decision*code + (1 - decision)*code_low
    let code_high = decision*code_high + (1 - decision)*code
    let code = floor((code_low + code_high)/2)
    if count eq 0
      let code_low = (code_low lt -63)*(-63) + (code_low ge -63)*code_low
      let code_high = (code_high gt 63)*63 + (code_high le 63)*code_high

      * The code still applied is measured first, to save its settling.
      let first_low = applied eq code_low
      let code = first_low*code_low + (1 - first_low)*code_high
      let low = zero - (0.5 + first_low)*window
      let high = zero + (1.5 - first_low)*window
      let count = 5
      let fresh = 1
      let phase = 3
    end
  else

    * input search step
    * q = 1 means the input lies above the offset.
    let middle = (low + high)/2
    let high = decision*middle + (1 - decision)*high
    let low = decision*low + (1 - decision)*middle
    if count eq 0
      let result = (low + high)/2
      let pinned = ((result lt (edge_low + 0.1e-3)) + (result gt (edge_high - 0.1e-3))) gt 0
      let next = phase
      let fresh = 1

      * search mode
      if phase eq 1
        let untrimmed = result
        let low = zero
        let high = zero
        let code = floor((code_low + code_high)/2)
        let count = 7
        let next = 2
      end
      if phase eq 3
        let residual_first = result
        let next = 5
        let held_mask = pinned
        if vecmax(pinned) gt 0
          let low = zero - 0.128
          let high = zero + 0.128
          let count = 11
          let next = 4
        end
      end
      if phase eq 4
        let residual_first = held_mask*result + (1 - held_mask)*residual_first
        let repeats = repeats + 1
        let next = 5
      end
      if next eq 5
        let code = first_low*code_high + (1 - first_low)*code_low
        let low = zero - (1.5 - first_low)*window
        let high = zero + (0.5 + first_low)*window
        let count = 5
      end
      if phase eq 5
        let residual_high = first_low*result + (1 - first_low)*residual_first
        let residual_low = first_low*residual_first + (1 - first_low)*result
        let next = after_search
        let held_mask = pinned
        if vecmax(pinned) gt 0
          let low = zero - 0.128
          let high = zero + 0.128
          let count = 11
          let next = 6
        end
      end
      if phase eq 6
        let result = held_mask*result + (1 - held_mask)*(first_low*residual_high + (1 - first_low)*residual_low)
        let residual_high = first_low*result + (1 - first_low)*residual_first
        let residual_low = first_low*residual_first + (1 - first_low)*result
        let repeats = repeats + 1
        let next = after_search
      end

      * trim range of slicer 0, codes 63 and -63
      if phase eq 7
        let offset_up = result[0]
        let next = 8
      end
      if phase eq 8
        let offset_down = result[0]
        let next = 20
      end
      if phase lt 9
        if next gt 6
          if next lt 9
            let sign = 15 - 2*next
            let code = applied
            let code[0] = 63*sign
            let low = untrimmed + sign*0.06 - 0.096
            let high = untrimmed + sign*0.06 + 0.096
            let count = 10
          end
        end
      end

      * sweep mode
      if phase eq 12
        let held_mask = pinned
        if vecmax(pinned) gt 0
          let held = result
          let low = prediction - 0.0256
          let high = prediction + 0.0256
          let count = 9
          let next = 13
        end
      end
      if phase eq 13
        let result = held_mask*result + (1 - held_mask)*held
        let repeats = repeats + 1
        let next = 12
      end
      if phase ge 11
        if next eq phase
          let next = 12
        end
        if next eq 12
          let i = 0
          while i lt 5
            let index = code[i] + 63
            if i lt 4
              let buffer_offsets[$&index] = result[$&i]
            else
              let drive_offsets[$&index] = result[$&i]
            end
            let i = i + 1
          end
          let last_step = (link gt 0)*(result - last)
          let last = result
          let link = link + 1
          let previous = code
          let code = start + link
          let code = (code gt 63)*63 + (code le 63)*code
          let prediction = last + (code ne previous)*last_step
          let low = prediction - window
          let high = prediction + window
          let count = 5
          if link eq 33
            let next = 20
          end
        end
      end
      let phase = next
    end
  end
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
if $search_only eq 1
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
  echo "trim_range_mv = $&trim_range_mv"
  echo "trim_step_mv = $&trim_step_mv"
  echo "drive_zero_mv = $&drive_zero_mv"
  echo "drive_offset_mv = $&drive_offset_mv"
  echo "drive_step_mv = $&drive_step_mv"
  echo "# code offset_mv offset_1k_mv" > trim_sweep.txt
  let index = 0
  while index lt 127
    let row_code = index - 63
    let row_offset = 1000*buffer_offsets[index]
    let row_drive = 1000*drive_offsets[index]
    echo "$&row_code $&row_offset $&row_drive" >> trim_sweep.txt
    let index = index + 1
  end
  let best = vecmin(abs(buffer_offsets))
  let best_index = 0
  let index = 0
  while index lt 127
    if abs(buffer_offsets[index]) eq best
      let best_index = index
    end
    let index = index + 1
  end
  let untrimmed = zero + centre
  let chosen = zero + best_index - 63
  let residual = zero + buffer_offsets[best_index]
end

let residual_offset_mv = 1000*vecmax(abs(residual))
let untrimmed_offset_mv = 1000*vecmax(abs(untrimmed))
echo "residual_offset_mv = $&residual_offset_mv"
echo "untrimmed_offset_mv = $&untrimmed_offset_mv"
echo "search clocks: $&clock, window repeats: $&repeats"
if $step_run eq 1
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
.endc

.end
