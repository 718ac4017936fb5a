* slicer: offset, trim search and trim steps of five strongarm slicers
* ============================================================================
* slicer.sp                   Slicer offset, trim and step sweep
* ============================================================================

vdd       vdd     0    {vdd}
vss       vss     0    0

* mismatch sample flag
vsample   sample  0    {MC_MM_SWITCH}

* threshold DAC midpoint
vmid      mid     0    {vdd-0.6}

* clock
* Starts low, so every run begins from a settled precharge.
vck       cks     0    pulse(0 {vdd} 0.1n 50p 50p 0.575n 1.25n)

* ----------------------------------------------------------------------------
* Slicer 0
* ----------------------------------------------------------------------------
vp0       sp0     0    {vdd-0.6}
vn0       sn0     0    {vdd-0.6}
rp0       sp0     ip0    600
rn0       sn0     in0    600
rtp0      mid     tp0    600
rtn0      mid     tn0    600
xcb0      cks vss vss vdd vdd ck0 sky130_fd_sc_hd__clkbuf_4
vt0_0     ts0_0   0    0
rt0_0     ts0_0   t0_0   1k
vt0_1     ts0_1   0    0
rt0_1     ts0_1   t0_1   1k
vt0_2     ts0_2   0    0
rt0_2     ts0_2   t0_2   1k
vt0_3     ts0_3   0    0
rt0_3     ts0_3   t0_3   1k
vt0_4     ts0_4   0    0
rt0_4     ts0_4   t0_4   1k
vt0_5     ts0_5   0    0
rt0_5     ts0_5   t0_5   1k
vt0_6     ts0_6   0    0
rt0_6     ts0_6   t0_6   1k
xs0       ip0 in0 tp0 tn0 ck0 t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 t0_6
+         q0 qb0 vdd vss strongarm
xff0      vss q0 vss vss vdd vdd qo0 sky130_fd_sc_hd__dfxtp_1
cw0       q0      0    15f

* ----------------------------------------------------------------------------
* Slicer 1
* ----------------------------------------------------------------------------
vp1       sp1     0    {vdd-0.6}
vn1       sn1     0    {vdd-0.6}
rp1       sp1     ip1    600
rn1       sn1     in1    600
rtp1      mid     tp1    600
rtn1      mid     tn1    600
xcb1      cks vss vss vdd vdd ck1 sky130_fd_sc_hd__clkbuf_4
vt1_0     ts1_0   0    0
rt1_0     ts1_0   t1_0   1k
vt1_1     ts1_1   0    0
rt1_1     ts1_1   t1_1   1k
vt1_2     ts1_2   0    0
rt1_2     ts1_2   t1_2   1k
vt1_3     ts1_3   0    0
rt1_3     ts1_3   t1_3   1k
vt1_4     ts1_4   0    0
rt1_4     ts1_4   t1_4   1k
vt1_5     ts1_5   0    0
rt1_5     ts1_5   t1_5   1k
vt1_6     ts1_6   0    0
rt1_6     ts1_6   t1_6   1k
xs1       ip1 in1 tp1 tn1 ck1 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6
+         q1 qb1 vdd vss strongarm
xff1      vss q1 vss vss vdd vdd qo1 sky130_fd_sc_hd__dfxtp_1
cw1       q1      0    15f

* ----------------------------------------------------------------------------
* Slicer 2
* ----------------------------------------------------------------------------
vp2       sp2     0    {vdd-0.6}
vn2       sn2     0    {vdd-0.6}
rp2       sp2     ip2    600
rn2       sn2     in2    600
rtp2      mid     tp2    600
rtn2      mid     tn2    600
xcb2      cks vss vss vdd vdd ck2 sky130_fd_sc_hd__clkbuf_4
vt2_0     ts2_0   0    0
rt2_0     ts2_0   t2_0   1k
vt2_1     ts2_1   0    0
rt2_1     ts2_1   t2_1   1k
vt2_2     ts2_2   0    0
rt2_2     ts2_2   t2_2   1k
vt2_3     ts2_3   0    0
rt2_3     ts2_3   t2_3   1k
vt2_4     ts2_4   0    0
rt2_4     ts2_4   t2_4   1k
vt2_5     ts2_5   0    0
rt2_5     ts2_5   t2_5   1k
vt2_6     ts2_6   0    0
rt2_6     ts2_6   t2_6   1k
xs2       ip2 in2 tp2 tn2 ck2 t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t2_6
+         q2 qb2 vdd vss strongarm
xff2      vss q2 vss vss vdd vdd qo2 sky130_fd_sc_hd__dfxtp_1
cw2       q2      0    15f

* ----------------------------------------------------------------------------
* Slicer 3
* ----------------------------------------------------------------------------
vp3       sp3     0    {vdd-0.6}
vn3       sn3     0    {vdd-0.6}
rp3       sp3     ip3    600
rn3       sn3     in3    600
rtp3      mid     tp3    600
rtn3      mid     tn3    600
xcb3      cks vss vss vdd vdd ck3 sky130_fd_sc_hd__clkbuf_4
vt3_0     ts3_0   0    0
rt3_0     ts3_0   t3_0   1k
vt3_1     ts3_1   0    0
rt3_1     ts3_1   t3_1   1k
vt3_2     ts3_2   0    0
rt3_2     ts3_2   t3_2   1k
vt3_3     ts3_3   0    0
rt3_3     ts3_3   t3_3   1k
vt3_4     ts3_4   0    0
rt3_4     ts3_4   t3_4   1k
vt3_5     ts3_5   0    0
rt3_5     ts3_5   t3_5   1k
vt3_6     ts3_6   0    0
rt3_6     ts3_6   t3_6   1k
xs3       ip3 in3 tp3 tn3 ck3 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5 t3_6
+         q3 qb3 vdd vss strongarm
xff3      vss q3 vss vss vdd vdd qo3 sky130_fd_sc_hd__dfxtp_1
cw3       q3      0    15f

* ----------------------------------------------------------------------------
* Slicer 4
* ----------------------------------------------------------------------------
vp4       sp4     0    {vdd-0.6}
vn4       sn4     0    {vdd-0.6}
rp4       sp4     ip4    600
rn4       sn4     in4    600
rtp4      mid     tp4    600
rtn4      mid     tn4    600
xcb4      cks vss vss vdd vdd ck4 sky130_fd_sc_hd__clkbuf_4
vt4_0     ts4_0   0    0
rt4_0     ts4_0   t4_0   1k
vt4_1     ts4_1   0    0
rt4_1     ts4_1   t4_1   1k
vt4_2     ts4_2   0    0
rt4_2     ts4_2   t4_2   1k
vt4_3     ts4_3   0    0
rt4_3     ts4_3   t4_3   1k
vt4_4     ts4_4   0    0
rt4_4     ts4_4   t4_4   1k
vt4_5     ts4_5   0    0
rt4_5     ts4_5   t4_5   1k
vt4_6     ts4_6   0    0
rt4_6     ts4_6   t4_6   1k
xs4       ip4 in4 tp4 tn4 ck4 t4_0 t4_1 t4_2 t4_3 t4_4 t4_5 t4_6
+         q4 qb4 vdd vss strongarm
xff4      vss q4 vss vss vdd vdd qo4 sky130_fd_sc_hd__dfxtp_1
cw4       q4      0    15f

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
* Each decision is read as ro_n above ro_p at the end of one evaluation,
* because near the threshold at ss the NAND latch may not have flipped yet.
.control
set num_threads=1
setplot const
let decision = vector(5)*0
let zero = vector(5)*0
let window = 1.6e-3
let repeats = 0

* supply and sample flag
op
let supply = v(vdd)
let flag = v(sample)
set supply_text = "$&supply"
set flag_text = "$&flag"
set run_plot = $curplot
setplot const
destroy $run_plot
let vdd_run = $supply_text
let common = vdd_run - 0.6
let search_only = $flag_text

* A mismatch sample takes only the trim search. So does the lane bench, which
* needs only the trim codes and sets slicer_search_only in its .spiceinit.
if $?slicer_search_only
  let search_only = 1
end
if search_only > 0.5

* untrimmed offset
  let low = zero - 0.128
  let high = zero + 0.128
  let step = 0
  while step < 9
    let middle = (low + high)/2
    alter vp0 dc = common + middle[0]/2
    alter vn0 dc = common - middle[0]/2
    alter vp1 dc = common + middle[1]/2
    alter vn1 dc = common - middle[1]/2
    alter vp2 dc = common + middle[2]/2
    alter vn2 dc = common - middle[2]/2
    alter vp3 dc = common + middle[3]/2
    alter vn3 dc = common - middle[3]/2
    alter vp4 dc = common + middle[4]/2
    alter vn4 dc = common - middle[4]/2
    tran 10p 0.65n
    let decision[0] = v(xs0.ro_n)[length(v(xs0.ro_n))-1] gt v(xs0.ro_p)[length(v(xs0.ro_n))-1]
    let decision[1] = v(xs1.ro_n)[length(v(xs1.ro_n))-1] gt v(xs1.ro_p)[length(v(xs1.ro_n))-1]
    let decision[2] = v(xs2.ro_n)[length(v(xs2.ro_n))-1] gt v(xs2.ro_p)[length(v(xs2.ro_n))-1]
    let decision[3] = v(xs3.ro_n)[length(v(xs3.ro_n))-1] gt v(xs3.ro_p)[length(v(xs3.ro_n))-1]
    let decision[4] = v(xs4.ro_n)[length(v(xs4.ro_n))-1] gt v(xs4.ro_p)[length(v(xs4.ro_n))-1]
    set run_plot = $curplot
    setplot const
    destroy $run_plot
    let high = decision*middle + (1 - decision)*high
    let low = decision*low + (1 - decision)*middle
    let step = step + 1
  end
  let untrimmed = (low + high)/2
  
  * signed code search at zero input
  * q = 1 at zero input means a negative offset, so the code moves up.
  let code_low = zero - 64
  let code_high = zero + 64
  let round = 0
  alter vp0 dc = common + zero[0]/2
  alter vn0 dc = common - zero[0]/2
  alter vp1 dc = common + zero[1]/2
  alter vn1 dc = common - zero[1]/2
  alter vp2 dc = common + zero[2]/2
  alter vn2 dc = common - zero[2]/2
  alter vp3 dc = common + zero[3]/2
  alter vn3 dc = common - zero[3]/2
  alter vp4 dc = common + zero[4]/2
  alter vn4 dc = common - zero[4]/2
  while round < 7
    let code = floor((code_low + code_high)/2)
    let magnitude = abs(code[0])
    alter vt0_0 dc = (floor(magnitude/1) - 2*floor(magnitude/2))*vdd_run
    alter vt0_1 dc = (floor(magnitude/2) - 2*floor(magnitude/4))*vdd_run
    alter vt0_2 dc = (floor(magnitude/4) - 2*floor(magnitude/8))*vdd_run
    alter vt0_3 dc = (floor(magnitude/8) - 2*floor(magnitude/16))*vdd_run
    alter vt0_4 dc = (floor(magnitude/16) - 2*floor(magnitude/32))*vdd_run
    alter vt0_5 dc = (floor(magnitude/32) - 2*floor(magnitude/64))*vdd_run
    alter vt0_6 dc = (code[0] lt 0)*vdd_run
    let magnitude = abs(code[1])
    alter vt1_0 dc = (floor(magnitude/1) - 2*floor(magnitude/2))*vdd_run
    alter vt1_1 dc = (floor(magnitude/2) - 2*floor(magnitude/4))*vdd_run
    alter vt1_2 dc = (floor(magnitude/4) - 2*floor(magnitude/8))*vdd_run
    alter vt1_3 dc = (floor(magnitude/8) - 2*floor(magnitude/16))*vdd_run
    alter vt1_4 dc = (floor(magnitude/16) - 2*floor(magnitude/32))*vdd_run
    alter vt1_5 dc = (floor(magnitude/32) - 2*floor(magnitude/64))*vdd_run
    alter vt1_6 dc = (code[1] lt 0)*vdd_run
    let magnitude = abs(code[2])
    alter vt2_0 dc = (floor(magnitude/1) - 2*floor(magnitude/2))*vdd_run
    alter vt2_1 dc = (floor(magnitude/2) - 2*floor(magnitude/4))*vdd_run
    alter vt2_2 dc = (floor(magnitude/4) - 2*floor(magnitude/8))*vdd_run
    alter vt2_3 dc = (floor(magnitude/8) - 2*floor(magnitude/16))*vdd_run
    alter vt2_4 dc = (floor(magnitude/16) - 2*floor(magnitude/32))*vdd_run
    alter vt2_5 dc = (floor(magnitude/32) - 2*floor(magnitude/64))*vdd_run
    alter vt2_6 dc = (code[2] lt 0)*vdd_run
    let magnitude = abs(code[3])
    alter vt3_0 dc = (floor(magnitude/1) - 2*floor(magnitude/2))*vdd_run
    alter vt3_1 dc = (floor(magnitude/2) - 2*floor(magnitude/4))*vdd_run
    alter vt3_2 dc = (floor(magnitude/4) - 2*floor(magnitude/8))*vdd_run
    alter vt3_3 dc = (floor(magnitude/8) - 2*floor(magnitude/16))*vdd_run
    alter vt3_4 dc = (floor(magnitude/16) - 2*floor(magnitude/32))*vdd_run
    alter vt3_5 dc = (floor(magnitude/32) - 2*floor(magnitude/64))*vdd_run
    alter vt3_6 dc = (code[3] lt 0)*vdd_run
    let magnitude = abs(code[4])
    alter vt4_0 dc = (floor(magnitude/1) - 2*floor(magnitude/2))*vdd_run
    alter vt4_1 dc = (floor(magnitude/2) - 2*floor(magnitude/4))*vdd_run
    alter vt4_2 dc = (floor(magnitude/4) - 2*floor(magnitude/8))*vdd_run
    alter vt4_3 dc = (floor(magnitude/8) - 2*floor(magnitude/16))*vdd_run
    alter vt4_4 dc = (floor(magnitude/16) - 2*floor(magnitude/32))*vdd_run
    alter vt4_5 dc = (floor(magnitude/32) - 2*floor(magnitude/64))*vdd_run
    alter vt4_6 dc = (code[4] lt 0)*vdd_run
    tran 10p 0.65n
    let decision[0] = v(xs0.ro_n)[length(v(xs0.ro_n))-1] gt v(xs0.ro_p)[length(v(xs0.ro_n))-1]
    let decision[1] = v(xs1.ro_n)[length(v(xs1.ro_n))-1] gt v(xs1.ro_p)[length(v(xs1.ro_n))-1]
    let decision[2] = v(xs2.ro_n)[length(v(xs2.ro_n))-1] gt v(xs2.ro_p)[length(v(xs2.ro_n))-1]
    let decision[3] = v(xs3.ro_n)[length(v(xs3.ro_n))-1] gt v(xs3.ro_p)[length(v(xs3.ro_n))-1]
    let decision[4] = v(xs4.ro_n)[length(v(xs4.ro_n))-1] gt v(xs4.ro_p)[length(v(xs4.ro_n))-1]
    set run_plot = $curplot
    setplot const
    destroy $run_plot
    let code_low = decision*code + (1 - decision)*code_low
    let code_high = decision*code_high + (1 - decision)*code
    let round = round + 1
  end
  let code_low = (code_low lt -63)*(-63) + (code_low ge -63)*code_low
  let code_high = (code_high gt 63)*63 + (code_high le 63)*code_high
  
  * residual at both codes of the crossing
  let magnitude = abs(code_low[0])
  alter vt0_0 dc = (floor(magnitude/1) - 2*floor(magnitude/2))*vdd_run
  alter vt0_1 dc = (floor(magnitude/2) - 2*floor(magnitude/4))*vdd_run
  alter vt0_2 dc = (floor(magnitude/4) - 2*floor(magnitude/8))*vdd_run
  alter vt0_3 dc = (floor(magnitude/8) - 2*floor(magnitude/16))*vdd_run
  alter vt0_4 dc = (floor(magnitude/16) - 2*floor(magnitude/32))*vdd_run
  alter vt0_5 dc = (floor(magnitude/32) - 2*floor(magnitude/64))*vdd_run
  alter vt0_6 dc = (code_low[0] lt 0)*vdd_run
  let magnitude = abs(code_low[1])
  alter vt1_0 dc = (floor(magnitude/1) - 2*floor(magnitude/2))*vdd_run
  alter vt1_1 dc = (floor(magnitude/2) - 2*floor(magnitude/4))*vdd_run
  alter vt1_2 dc = (floor(magnitude/4) - 2*floor(magnitude/8))*vdd_run
  alter vt1_3 dc = (floor(magnitude/8) - 2*floor(magnitude/16))*vdd_run
  alter vt1_4 dc = (floor(magnitude/16) - 2*floor(magnitude/32))*vdd_run
  alter vt1_5 dc = (floor(magnitude/32) - 2*floor(magnitude/64))*vdd_run
  alter vt1_6 dc = (code_low[1] lt 0)*vdd_run
  let magnitude = abs(code_low[2])
  alter vt2_0 dc = (floor(magnitude/1) - 2*floor(magnitude/2))*vdd_run
  alter vt2_1 dc = (floor(magnitude/2) - 2*floor(magnitude/4))*vdd_run
  alter vt2_2 dc = (floor(magnitude/4) - 2*floor(magnitude/8))*vdd_run
  alter vt2_3 dc = (floor(magnitude/8) - 2*floor(magnitude/16))*vdd_run
  alter vt2_4 dc = (floor(magnitude/16) - 2*floor(magnitude/32))*vdd_run
  alter vt2_5 dc = (floor(magnitude/32) - 2*floor(magnitude/64))*vdd_run
  alter vt2_6 dc = (code_low[2] lt 0)*vdd_run
  let magnitude = abs(code_low[3])
  alter vt3_0 dc = (floor(magnitude/1) - 2*floor(magnitude/2))*vdd_run
  alter vt3_1 dc = (floor(magnitude/2) - 2*floor(magnitude/4))*vdd_run
  alter vt3_2 dc = (floor(magnitude/4) - 2*floor(magnitude/8))*vdd_run
  alter vt3_3 dc = (floor(magnitude/8) - 2*floor(magnitude/16))*vdd_run
  alter vt3_4 dc = (floor(magnitude/16) - 2*floor(magnitude/32))*vdd_run
  alter vt3_5 dc = (floor(magnitude/32) - 2*floor(magnitude/64))*vdd_run
  alter vt3_6 dc = (code_low[3] lt 0)*vdd_run
  let magnitude = abs(code_low[4])
  alter vt4_0 dc = (floor(magnitude/1) - 2*floor(magnitude/2))*vdd_run
  alter vt4_1 dc = (floor(magnitude/2) - 2*floor(magnitude/4))*vdd_run
  alter vt4_2 dc = (floor(magnitude/4) - 2*floor(magnitude/8))*vdd_run
  alter vt4_3 dc = (floor(magnitude/8) - 2*floor(magnitude/16))*vdd_run
  alter vt4_4 dc = (floor(magnitude/16) - 2*floor(magnitude/32))*vdd_run
  alter vt4_5 dc = (floor(magnitude/32) - 2*floor(magnitude/64))*vdd_run
  alter vt4_6 dc = (code_low[4] lt 0)*vdd_run
  let low = zero - window - window
  let high = zero - window + window
  let step = 0
  while step < 5
    let middle = (low + high)/2
    alter vp0 dc = common + middle[0]/2
    alter vn0 dc = common - middle[0]/2
    alter vp1 dc = common + middle[1]/2
    alter vn1 dc = common - middle[1]/2
    alter vp2 dc = common + middle[2]/2
    alter vn2 dc = common - middle[2]/2
    alter vp3 dc = common + middle[3]/2
    alter vn3 dc = common - middle[3]/2
    alter vp4 dc = common + middle[4]/2
    alter vn4 dc = common - middle[4]/2
    tran 10p 0.65n
    let decision[0] = v(xs0.ro_n)[length(v(xs0.ro_n))-1] gt v(xs0.ro_p)[length(v(xs0.ro_n))-1]
    let decision[1] = v(xs1.ro_n)[length(v(xs1.ro_n))-1] gt v(xs1.ro_p)[length(v(xs1.ro_n))-1]
    let decision[2] = v(xs2.ro_n)[length(v(xs2.ro_n))-1] gt v(xs2.ro_p)[length(v(xs2.ro_n))-1]
    let decision[3] = v(xs3.ro_n)[length(v(xs3.ro_n))-1] gt v(xs3.ro_p)[length(v(xs3.ro_n))-1]
    let decision[4] = v(xs4.ro_n)[length(v(xs4.ro_n))-1] gt v(xs4.ro_p)[length(v(xs4.ro_n))-1]
    set run_plot = $curplot
    setplot const
    destroy $run_plot
    let high = decision*middle + (1 - decision)*high
    let low = decision*low + (1 - decision)*middle
    let step = step + 1
  end
  let residual_low = (low + high)/2
  let pinned = abs(residual_low - (zero - window)) gt (window - 0.1e-3)
  if vecmax(pinned) > 0
    let low = zero - window - 0.128
    let high = zero - window + 0.128
    let step = 0
    while step < 12
      let middle = (low + high)/2
      alter vp0 dc = common + middle[0]/2
      alter vn0 dc = common - middle[0]/2
      alter vp1 dc = common + middle[1]/2
      alter vn1 dc = common - middle[1]/2
      alter vp2 dc = common + middle[2]/2
      alter vn2 dc = common - middle[2]/2
      alter vp3 dc = common + middle[3]/2
      alter vn3 dc = common - middle[3]/2
      alter vp4 dc = common + middle[4]/2
      alter vn4 dc = common - middle[4]/2
      tran 10p 0.65n
      let decision[0] = v(xs0.ro_n)[length(v(xs0.ro_n))-1] gt v(xs0.ro_p)[length(v(xs0.ro_n))-1]
      let decision[1] = v(xs1.ro_n)[length(v(xs1.ro_n))-1] gt v(xs1.ro_p)[length(v(xs1.ro_n))-1]
      let decision[2] = v(xs2.ro_n)[length(v(xs2.ro_n))-1] gt v(xs2.ro_p)[length(v(xs2.ro_n))-1]
      let decision[3] = v(xs3.ro_n)[length(v(xs3.ro_n))-1] gt v(xs3.ro_p)[length(v(xs3.ro_n))-1]
      let decision[4] = v(xs4.ro_n)[length(v(xs4.ro_n))-1] gt v(xs4.ro_p)[length(v(xs4.ro_n))-1]
      set run_plot = $curplot
      setplot const
      destroy $run_plot
      let high = decision*middle + (1 - decision)*high
      let low = decision*low + (1 - decision)*middle
      let step = step + 1
    end
    let wide = (low + high)/2
    let residual_low = pinned*wide + (1 - pinned)*residual_low
    let repeats = repeats + 1
  end
  let magnitude = abs(code_high[0])
  alter vt0_0 dc = (floor(magnitude/1) - 2*floor(magnitude/2))*vdd_run
  alter vt0_1 dc = (floor(magnitude/2) - 2*floor(magnitude/4))*vdd_run
  alter vt0_2 dc = (floor(magnitude/4) - 2*floor(magnitude/8))*vdd_run
  alter vt0_3 dc = (floor(magnitude/8) - 2*floor(magnitude/16))*vdd_run
  alter vt0_4 dc = (floor(magnitude/16) - 2*floor(magnitude/32))*vdd_run
  alter vt0_5 dc = (floor(magnitude/32) - 2*floor(magnitude/64))*vdd_run
  alter vt0_6 dc = (code_high[0] lt 0)*vdd_run
  let magnitude = abs(code_high[1])
  alter vt1_0 dc = (floor(magnitude/1) - 2*floor(magnitude/2))*vdd_run
  alter vt1_1 dc = (floor(magnitude/2) - 2*floor(magnitude/4))*vdd_run
  alter vt1_2 dc = (floor(magnitude/4) - 2*floor(magnitude/8))*vdd_run
  alter vt1_3 dc = (floor(magnitude/8) - 2*floor(magnitude/16))*vdd_run
  alter vt1_4 dc = (floor(magnitude/16) - 2*floor(magnitude/32))*vdd_run
  alter vt1_5 dc = (floor(magnitude/32) - 2*floor(magnitude/64))*vdd_run
  alter vt1_6 dc = (code_high[1] lt 0)*vdd_run
  let magnitude = abs(code_high[2])
  alter vt2_0 dc = (floor(magnitude/1) - 2*floor(magnitude/2))*vdd_run
  alter vt2_1 dc = (floor(magnitude/2) - 2*floor(magnitude/4))*vdd_run
  alter vt2_2 dc = (floor(magnitude/4) - 2*floor(magnitude/8))*vdd_run
  alter vt2_3 dc = (floor(magnitude/8) - 2*floor(magnitude/16))*vdd_run
  alter vt2_4 dc = (floor(magnitude/16) - 2*floor(magnitude/32))*vdd_run
  alter vt2_5 dc = (floor(magnitude/32) - 2*floor(magnitude/64))*vdd_run
  alter vt2_6 dc = (code_high[2] lt 0)*vdd_run
  let magnitude = abs(code_high[3])
  alter vt3_0 dc = (floor(magnitude/1) - 2*floor(magnitude/2))*vdd_run
  alter vt3_1 dc = (floor(magnitude/2) - 2*floor(magnitude/4))*vdd_run
  alter vt3_2 dc = (floor(magnitude/4) - 2*floor(magnitude/8))*vdd_run
  alter vt3_3 dc = (floor(magnitude/8) - 2*floor(magnitude/16))*vdd_run
  alter vt3_4 dc = (floor(magnitude/16) - 2*floor(magnitude/32))*vdd_run
  alter vt3_5 dc = (floor(magnitude/32) - 2*floor(magnitude/64))*vdd_run
  alter vt3_6 dc = (code_high[3] lt 0)*vdd_run
  let magnitude = abs(code_high[4])
  alter vt4_0 dc = (floor(magnitude/1) - 2*floor(magnitude/2))*vdd_run
  alter vt4_1 dc = (floor(magnitude/2) - 2*floor(magnitude/4))*vdd_run
  alter vt4_2 dc = (floor(magnitude/4) - 2*floor(magnitude/8))*vdd_run
  alter vt4_3 dc = (floor(magnitude/8) - 2*floor(magnitude/16))*vdd_run
  alter vt4_4 dc = (floor(magnitude/16) - 2*floor(magnitude/32))*vdd_run
  alter vt4_5 dc = (floor(magnitude/32) - 2*floor(magnitude/64))*vdd_run
  alter vt4_6 dc = (code_high[4] lt 0)*vdd_run
  let low = zero + window - window
  let high = zero + window + window
  let step = 0
  while step < 5
    let middle = (low + high)/2
    alter vp0 dc = common + middle[0]/2
    alter vn0 dc = common - middle[0]/2
    alter vp1 dc = common + middle[1]/2
    alter vn1 dc = common - middle[1]/2
    alter vp2 dc = common + middle[2]/2
    alter vn2 dc = common - middle[2]/2
    alter vp3 dc = common + middle[3]/2
    alter vn3 dc = common - middle[3]/2
    alter vp4 dc = common + middle[4]/2
    alter vn4 dc = common - middle[4]/2
    tran 10p 0.65n
    let decision[0] = v(xs0.ro_n)[length(v(xs0.ro_n))-1] gt v(xs0.ro_p)[length(v(xs0.ro_n))-1]
    let decision[1] = v(xs1.ro_n)[length(v(xs1.ro_n))-1] gt v(xs1.ro_p)[length(v(xs1.ro_n))-1]
    let decision[2] = v(xs2.ro_n)[length(v(xs2.ro_n))-1] gt v(xs2.ro_p)[length(v(xs2.ro_n))-1]
    let decision[3] = v(xs3.ro_n)[length(v(xs3.ro_n))-1] gt v(xs3.ro_p)[length(v(xs3.ro_n))-1]
    let decision[4] = v(xs4.ro_n)[length(v(xs4.ro_n))-1] gt v(xs4.ro_p)[length(v(xs4.ro_n))-1]
    set run_plot = $curplot
    setplot const
    destroy $run_plot
    let high = decision*middle + (1 - decision)*high
    let low = decision*low + (1 - decision)*middle
    let step = step + 1
  end
  let residual_high = (low + high)/2
  let pinned = abs(residual_high - (zero + window)) gt (window - 0.1e-3)
  if vecmax(pinned) > 0
    let low = zero + window - 0.128
    let high = zero + window + 0.128
    let step = 0
    while step < 12
      let middle = (low + high)/2
      alter vp0 dc = common + middle[0]/2
      alter vn0 dc = common - middle[0]/2
      alter vp1 dc = common + middle[1]/2
      alter vn1 dc = common - middle[1]/2
      alter vp2 dc = common + middle[2]/2
      alter vn2 dc = common - middle[2]/2
      alter vp3 dc = common + middle[3]/2
      alter vn3 dc = common - middle[3]/2
      alter vp4 dc = common + middle[4]/2
      alter vn4 dc = common - middle[4]/2
      tran 10p 0.65n
      let decision[0] = v(xs0.ro_n)[length(v(xs0.ro_n))-1] gt v(xs0.ro_p)[length(v(xs0.ro_n))-1]
      let decision[1] = v(xs1.ro_n)[length(v(xs1.ro_n))-1] gt v(xs1.ro_p)[length(v(xs1.ro_n))-1]
      let decision[2] = v(xs2.ro_n)[length(v(xs2.ro_n))-1] gt v(xs2.ro_p)[length(v(xs2.ro_n))-1]
      let decision[3] = v(xs3.ro_n)[length(v(xs3.ro_n))-1] gt v(xs3.ro_p)[length(v(xs3.ro_n))-1]
      let decision[4] = v(xs4.ro_n)[length(v(xs4.ro_n))-1] gt v(xs4.ro_p)[length(v(xs4.ro_n))-1]
      set run_plot = $curplot
      setplot const
      destroy $run_plot
      let high = decision*middle + (1 - decision)*high
      let low = decision*low + (1 - decision)*middle
      let step = step + 1
    end
    let wide = (low + high)/2
    let residual_high = pinned*wide + (1 - pinned)*residual_high
    let repeats = repeats + 1
  end
  let take_low = abs(residual_low) le abs(residual_high)
  let chosen = take_low*code_low + (1 - take_low)*code_high
  let residual = take_low*residual_low + (1 - take_low)*residual_high

else

  * offset at every code
  * Five chains of about 26 codes each, each window centred on the last offset
  * plus the last step. Chains 2 to 4 repeat their last code to keep the lockstep.
  let start = vector(5)
  let start[0] = -63
  let start[1] = -37
  let start[2] = -11
  let start[3] = 14
  let start[4] = 39
  let axis = vector(127) - 63
  let offsets = vector(127)*0
  let code = start
  let magnitude = abs(code[0])
  alter vt0_0 dc = (floor(magnitude/1) - 2*floor(magnitude/2))*vdd_run
  alter vt0_1 dc = (floor(magnitude/2) - 2*floor(magnitude/4))*vdd_run
  alter vt0_2 dc = (floor(magnitude/4) - 2*floor(magnitude/8))*vdd_run
  alter vt0_3 dc = (floor(magnitude/8) - 2*floor(magnitude/16))*vdd_run
  alter vt0_4 dc = (floor(magnitude/16) - 2*floor(magnitude/32))*vdd_run
  alter vt0_5 dc = (floor(magnitude/32) - 2*floor(magnitude/64))*vdd_run
  alter vt0_6 dc = (code[0] lt 0)*vdd_run
  let magnitude = abs(code[1])
  alter vt1_0 dc = (floor(magnitude/1) - 2*floor(magnitude/2))*vdd_run
  alter vt1_1 dc = (floor(magnitude/2) - 2*floor(magnitude/4))*vdd_run
  alter vt1_2 dc = (floor(magnitude/4) - 2*floor(magnitude/8))*vdd_run
  alter vt1_3 dc = (floor(magnitude/8) - 2*floor(magnitude/16))*vdd_run
  alter vt1_4 dc = (floor(magnitude/16) - 2*floor(magnitude/32))*vdd_run
  alter vt1_5 dc = (floor(magnitude/32) - 2*floor(magnitude/64))*vdd_run
  alter vt1_6 dc = (code[1] lt 0)*vdd_run
  let magnitude = abs(code[2])
  alter vt2_0 dc = (floor(magnitude/1) - 2*floor(magnitude/2))*vdd_run
  alter vt2_1 dc = (floor(magnitude/2) - 2*floor(magnitude/4))*vdd_run
  alter vt2_2 dc = (floor(magnitude/4) - 2*floor(magnitude/8))*vdd_run
  alter vt2_3 dc = (floor(magnitude/8) - 2*floor(magnitude/16))*vdd_run
  alter vt2_4 dc = (floor(magnitude/16) - 2*floor(magnitude/32))*vdd_run
  alter vt2_5 dc = (floor(magnitude/32) - 2*floor(magnitude/64))*vdd_run
  alter vt2_6 dc = (code[2] lt 0)*vdd_run
  let magnitude = abs(code[3])
  alter vt3_0 dc = (floor(magnitude/1) - 2*floor(magnitude/2))*vdd_run
  alter vt3_1 dc = (floor(magnitude/2) - 2*floor(magnitude/4))*vdd_run
  alter vt3_2 dc = (floor(magnitude/4) - 2*floor(magnitude/8))*vdd_run
  alter vt3_3 dc = (floor(magnitude/8) - 2*floor(magnitude/16))*vdd_run
  alter vt3_4 dc = (floor(magnitude/16) - 2*floor(magnitude/32))*vdd_run
  alter vt3_5 dc = (floor(magnitude/32) - 2*floor(magnitude/64))*vdd_run
  alter vt3_6 dc = (code[3] lt 0)*vdd_run
  let magnitude = abs(code[4])
  alter vt4_0 dc = (floor(magnitude/1) - 2*floor(magnitude/2))*vdd_run
  alter vt4_1 dc = (floor(magnitude/2) - 2*floor(magnitude/4))*vdd_run
  alter vt4_2 dc = (floor(magnitude/4) - 2*floor(magnitude/8))*vdd_run
  alter vt4_3 dc = (floor(magnitude/8) - 2*floor(magnitude/16))*vdd_run
  alter vt4_4 dc = (floor(magnitude/16) - 2*floor(magnitude/32))*vdd_run
  alter vt4_5 dc = (floor(magnitude/32) - 2*floor(magnitude/64))*vdd_run
  alter vt4_6 dc = (code[4] lt 0)*vdd_run
  let low = zero - 0.128
  let high = zero + 0.128
  let step = 0
  while step < 12
    let middle = (low + high)/2
    alter vp0 dc = common + middle[0]/2
    alter vn0 dc = common - middle[0]/2
    alter vp1 dc = common + middle[1]/2
    alter vn1 dc = common - middle[1]/2
    alter vp2 dc = common + middle[2]/2
    alter vn2 dc = common - middle[2]/2
    alter vp3 dc = common + middle[3]/2
    alter vn3 dc = common - middle[3]/2
    alter vp4 dc = common + middle[4]/2
    alter vn4 dc = common - middle[4]/2
    tran 10p 0.65n
    let decision[0] = v(xs0.ro_n)[length(v(xs0.ro_n))-1] gt v(xs0.ro_p)[length(v(xs0.ro_n))-1]
    let decision[1] = v(xs1.ro_n)[length(v(xs1.ro_n))-1] gt v(xs1.ro_p)[length(v(xs1.ro_n))-1]
    let decision[2] = v(xs2.ro_n)[length(v(xs2.ro_n))-1] gt v(xs2.ro_p)[length(v(xs2.ro_n))-1]
    let decision[3] = v(xs3.ro_n)[length(v(xs3.ro_n))-1] gt v(xs3.ro_p)[length(v(xs3.ro_n))-1]
    let decision[4] = v(xs4.ro_n)[length(v(xs4.ro_n))-1] gt v(xs4.ro_p)[length(v(xs4.ro_n))-1]
    set run_plot = $curplot
    setplot const
    destroy $run_plot
    let high = decision*middle + (1 - decision)*high
    let low = decision*low + (1 - decision)*middle
    let step = step + 1
  end
  let result = (low + high)/2
  let last = result
  let last_step = zero + 1e-3
  let step_max = 0
  let link = 1
  let selected = axis eq code[0]
  let offsets = offsets*(1 - selected) + selected*result[0]
  let selected = axis eq code[1]
  let offsets = offsets*(1 - selected) + selected*result[1]
  let selected = axis eq code[2]
  let offsets = offsets*(1 - selected) + selected*result[2]
  let selected = axis eq code[3]
  let offsets = offsets*(1 - selected) + selected*result[3]
  let selected = axis eq code[4]
  let offsets = offsets*(1 - selected) + selected*result[4]
  while link < 26
    let code = start + link
    let code = (code gt 63)*63 + (code le 63)*code
    let magnitude = abs(code[0])
    alter vt0_0 dc = (floor(magnitude/1) - 2*floor(magnitude/2))*vdd_run
    alter vt0_1 dc = (floor(magnitude/2) - 2*floor(magnitude/4))*vdd_run
    alter vt0_2 dc = (floor(magnitude/4) - 2*floor(magnitude/8))*vdd_run
    alter vt0_3 dc = (floor(magnitude/8) - 2*floor(magnitude/16))*vdd_run
    alter vt0_4 dc = (floor(magnitude/16) - 2*floor(magnitude/32))*vdd_run
    alter vt0_5 dc = (floor(magnitude/32) - 2*floor(magnitude/64))*vdd_run
    alter vt0_6 dc = (code[0] lt 0)*vdd_run
    let magnitude = abs(code[1])
    alter vt1_0 dc = (floor(magnitude/1) - 2*floor(magnitude/2))*vdd_run
    alter vt1_1 dc = (floor(magnitude/2) - 2*floor(magnitude/4))*vdd_run
    alter vt1_2 dc = (floor(magnitude/4) - 2*floor(magnitude/8))*vdd_run
    alter vt1_3 dc = (floor(magnitude/8) - 2*floor(magnitude/16))*vdd_run
    alter vt1_4 dc = (floor(magnitude/16) - 2*floor(magnitude/32))*vdd_run
    alter vt1_5 dc = (floor(magnitude/32) - 2*floor(magnitude/64))*vdd_run
    alter vt1_6 dc = (code[1] lt 0)*vdd_run
    let magnitude = abs(code[2])
    alter vt2_0 dc = (floor(magnitude/1) - 2*floor(magnitude/2))*vdd_run
    alter vt2_1 dc = (floor(magnitude/2) - 2*floor(magnitude/4))*vdd_run
    alter vt2_2 dc = (floor(magnitude/4) - 2*floor(magnitude/8))*vdd_run
    alter vt2_3 dc = (floor(magnitude/8) - 2*floor(magnitude/16))*vdd_run
    alter vt2_4 dc = (floor(magnitude/16) - 2*floor(magnitude/32))*vdd_run
    alter vt2_5 dc = (floor(magnitude/32) - 2*floor(magnitude/64))*vdd_run
    alter vt2_6 dc = (code[2] lt 0)*vdd_run
    let magnitude = abs(code[3])
    alter vt3_0 dc = (floor(magnitude/1) - 2*floor(magnitude/2))*vdd_run
    alter vt3_1 dc = (floor(magnitude/2) - 2*floor(magnitude/4))*vdd_run
    alter vt3_2 dc = (floor(magnitude/4) - 2*floor(magnitude/8))*vdd_run
    alter vt3_3 dc = (floor(magnitude/8) - 2*floor(magnitude/16))*vdd_run
    alter vt3_4 dc = (floor(magnitude/16) - 2*floor(magnitude/32))*vdd_run
    alter vt3_5 dc = (floor(magnitude/32) - 2*floor(magnitude/64))*vdd_run
    alter vt3_6 dc = (code[3] lt 0)*vdd_run
    let magnitude = abs(code[4])
    alter vt4_0 dc = (floor(magnitude/1) - 2*floor(magnitude/2))*vdd_run
    alter vt4_1 dc = (floor(magnitude/2) - 2*floor(magnitude/4))*vdd_run
    alter vt4_2 dc = (floor(magnitude/4) - 2*floor(magnitude/8))*vdd_run
    alter vt4_3 dc = (floor(magnitude/8) - 2*floor(magnitude/16))*vdd_run
    alter vt4_4 dc = (floor(magnitude/16) - 2*floor(magnitude/32))*vdd_run
    alter vt4_5 dc = (floor(magnitude/32) - 2*floor(magnitude/64))*vdd_run
    alter vt4_6 dc = (code[4] lt 0)*vdd_run
    let low = last + last_step - window
    let high = last + last_step + window
    let step = 0
    while step < 5
      let middle = (low + high)/2
      alter vp0 dc = common + middle[0]/2
      alter vn0 dc = common - middle[0]/2
      alter vp1 dc = common + middle[1]/2
      alter vn1 dc = common - middle[1]/2
      alter vp2 dc = common + middle[2]/2
      alter vn2 dc = common - middle[2]/2
      alter vp3 dc = common + middle[3]/2
      alter vn3 dc = common - middle[3]/2
      alter vp4 dc = common + middle[4]/2
      alter vn4 dc = common - middle[4]/2
      tran 10p 0.65n
      let decision[0] = v(xs0.ro_n)[length(v(xs0.ro_n))-1] gt v(xs0.ro_p)[length(v(xs0.ro_n))-1]
      let decision[1] = v(xs1.ro_n)[length(v(xs1.ro_n))-1] gt v(xs1.ro_p)[length(v(xs1.ro_n))-1]
      let decision[2] = v(xs2.ro_n)[length(v(xs2.ro_n))-1] gt v(xs2.ro_p)[length(v(xs2.ro_n))-1]
      let decision[3] = v(xs3.ro_n)[length(v(xs3.ro_n))-1] gt v(xs3.ro_p)[length(v(xs3.ro_n))-1]
      let decision[4] = v(xs4.ro_n)[length(v(xs4.ro_n))-1] gt v(xs4.ro_p)[length(v(xs4.ro_n))-1]
      set run_plot = $curplot
      setplot const
      destroy $run_plot
      let high = decision*middle + (1 - decision)*high
      let low = decision*low + (1 - decision)*middle
      let step = step + 1
    end
    let result = (low + high)/2
    let pinned = abs(result - (last + last_step)) gt (window - 0.1e-3)
    if vecmax(pinned) > 0
      let low = last + last_step - 0.128
      let high = last + last_step + 0.128
      let step = 0
      while step < 12
        let middle = (low + high)/2
        alter vp0 dc = common + middle[0]/2
        alter vn0 dc = common - middle[0]/2
        alter vp1 dc = common + middle[1]/2
        alter vn1 dc = common - middle[1]/2
        alter vp2 dc = common + middle[2]/2
        alter vn2 dc = common - middle[2]/2
        alter vp3 dc = common + middle[3]/2
        alter vn3 dc = common - middle[3]/2
        alter vp4 dc = common + middle[4]/2
        alter vn4 dc = common - middle[4]/2
        tran 10p 0.65n
        let decision[0] = v(xs0.ro_n)[length(v(xs0.ro_n))-1] gt v(xs0.ro_p)[length(v(xs0.ro_n))-1]
        let decision[1] = v(xs1.ro_n)[length(v(xs1.ro_n))-1] gt v(xs1.ro_p)[length(v(xs1.ro_n))-1]
        let decision[2] = v(xs2.ro_n)[length(v(xs2.ro_n))-1] gt v(xs2.ro_p)[length(v(xs2.ro_n))-1]
        let decision[3] = v(xs3.ro_n)[length(v(xs3.ro_n))-1] gt v(xs3.ro_p)[length(v(xs3.ro_n))-1]
        let decision[4] = v(xs4.ro_n)[length(v(xs4.ro_n))-1] gt v(xs4.ro_p)[length(v(xs4.ro_n))-1]
        set run_plot = $curplot
        setplot const
        destroy $run_plot
        let high = decision*middle + (1 - decision)*high
        let low = decision*low + (1 - decision)*middle
        let step = step + 1
      end
      let wide = (low + high)/2
      let result = pinned*wide + (1 - pinned)*result
      let repeats = repeats + 1
    end
    let last_step = result - last
    let step_max = vecmax(abs(last_step))*(vecmax(abs(last_step)) gt step_max) + step_max*(vecmax(abs(last_step)) le step_max)
    let last = result
    let selected = axis eq code[0]
    let offsets = offsets*(1 - selected) + selected*result[0]
    let selected = axis eq code[1]
    let offsets = offsets*(1 - selected) + selected*result[1]
    let selected = axis eq code[2]
    let offsets = offsets*(1 - selected) + selected*result[2]
    let selected = axis eq code[3]
    let offsets = offsets*(1 - selected) + selected*result[3]
    let selected = axis eq code[4]
    let offsets = offsets*(1 - selected) + selected*result[4]
    let link = link + 1
  end
  
  * steps across chain ends
  let chain_end = mean((axis eq -38)*offsets)*127
  let chain_start = mean((axis eq -37)*offsets)*127
  let crossing = abs(chain_start - chain_end)
  let step_max = crossing*(crossing gt step_max) + step_max*(crossing le step_max)
  let chain_end = mean((axis eq -12)*offsets)*127
  let chain_start = mean((axis eq -11)*offsets)*127
  let crossing = abs(chain_start - chain_end)
  let step_max = crossing*(crossing gt step_max) + step_max*(crossing le step_max)
  
  * figures of the nominal slicer
  let centre = mean((axis eq 0)*offsets)*127
  let top = mean((axis eq 63)*offsets)*127
  let bottom = mean((axis eq -63)*offsets)*127
  let best = vecmin(abs(offsets))
  let best_code = mean((abs(offsets) eq best)*axis)*127
  let untrimmed = zero + centre
  let chosen = zero + best_code
  let residual = zero + mean((axis eq best_code)*offsets)*127
  let range_up = top - centre
  let range_down = centre - bottom
  let trim_range_mv = 1000*((range_up lt range_down)*range_up + (range_up ge range_down)*range_down)
  let trim_step_mv = 1000*step_max
  echo "trim_range_mv = $&trim_range_mv"
  echo "trim_step_mv = $&trim_step_mv"
  echo "# code offset_mv" > trim_sweep.txt
  let row = 0
  while row < 127
    let row_code = row - 63
    let row_offset = 1000*mean((axis eq row_code)*offsets)*127
    echo "$&row_code $&row_offset" >> trim_sweep.txt
    let row = row + 1
  end
end

* figures
let residual_offset_mv = 1000*vecmax(abs(residual))
let untrimmed_offset_mv = 1000*vecmax(abs(untrimmed))
echo "residual_offset_mv = $&residual_offset_mv"
echo "untrimmed_offset_mv = $&untrimmed_offset_mv"
echo "window repeats: $&repeats"
echo "# index untrimmed_mv code residual_mv" > trim_codes.txt
let untrimmed_mv = 1000*untrimmed[0]
let code_value = chosen[0]
let residual_mv = 1000*residual[0]
echo "0 $&untrimmed_mv $&code_value $&residual_mv" >> trim_codes.txt
let untrimmed_mv = 1000*untrimmed[1]
let code_value = chosen[1]
let residual_mv = 1000*residual[1]
echo "1 $&untrimmed_mv $&code_value $&residual_mv" >> trim_codes.txt
let untrimmed_mv = 1000*untrimmed[2]
let code_value = chosen[2]
let residual_mv = 1000*residual[2]
echo "2 $&untrimmed_mv $&code_value $&residual_mv" >> trim_codes.txt
let untrimmed_mv = 1000*untrimmed[3]
let code_value = chosen[3]
let residual_mv = 1000*residual[3]
echo "3 $&untrimmed_mv $&code_value $&residual_mv" >> trim_codes.txt
let untrimmed_mv = 1000*untrimmed[4]
let code_value = chosen[4]
let residual_mv = 1000*residual[4]
echo "4 $&untrimmed_mv $&code_value $&residual_mv" >> trim_codes.txt
.endc

.end
